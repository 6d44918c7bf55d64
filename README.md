# cupchop

cupchop is a capacitively coupled chopper instrumentation amplifier for per-rail current
telemetry, built on IHP SG13G2 with sg13_lv devices only. It amplifies the drop across a
package shunt (±25 mV, 0.3 to 0.9 V common mode, 50 Ω a side) by 20 V/V into the 2 pF
sampling capacitor of a telemetry ADC. Each time it is enabled it nulls its first-stage offset
with a 6-bit current trim found by a SAR, then chops at 500 kHz and raises `ready` once the
output has settled. The output chopper is blanked for 250 ns after every chopper edge, so the
gain is the capacitor ratio whatever the switch resistances are, and an output hold keeps the
feedback capacitors' recharge off the pins over the same window. The logic and the switch
drivers sit on a switched rail, so the IP draws under 1 µA when disabled.

```
 inp ─50Ω─┐                                    ┌────────── CH_FB ◄──────────────┐ o2p/o2n
 inn ─50Ω─┤ CH_IN ── Cin 10p ──┬─ vg ─┬─ Cfb 0.5p                               │
          │                    │      │                                         │
          │           rhigh 1M + vg_rst to vcmi                                 │
          │                    └─► G1 folded cascode ─► CH_OUT ─► G2 PMOS CS ───┴─► HOLD ─► outp/outn ─ 2 pF each
          │                        ▲  ▲  │ o1p/o1n (o1_rst)  (blank)  ▲ Cc, CMFB2   (blank)
          │          trim DAC (6b) ┘  │  └─► StrongARM ─► cmp ─┐
          │                      CMFB1│                        │
 clk, en ─┴─► cupchop_ctrl (SystemVerilog, d_cosim) ◄──────────┘
              chop, blank ─► clock_driver ─► CH_IN, CH_FB, CH_OUT, HOLD gates
 en ─► power_switch: header to vdd_sw, en_late, always-on last stages, isolated ready and trim
 iref 5 µA ─► bias ─► every block
```

## Results

Every figure below comes from one `bash .ci/run` in a clean clone on 8 cores (commit 314ad9d),
from the schematic with all five drawn blocks extracted (`cap_array`, and `chopper_in`,
`chopper_fb`, `ota` and `cmfb` with their fingers merged). Corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 110 C); rows with mismatch
use 4 fixed-seed samples, the OTA offset rows 8.

| Row | Limit | Result | Status |
|---|---|---|---|
| Full-scale error, tt | ≤ 2 % | 0.032 to 0.053 % | met |
| Full-scale error, every corner | ≤ 2 % | 0.032 to 0.163 % | met |
| Closed-loop gain | 19.6 to 20.4 V/V | 19.945 to 20.017 V/V | met |
| Residual offset | ±20 µV | −3.8 to 2.9 µV | met |
| Ripple at the chopping frequency | ≤ 20 mV pp | 5.0 to 13.7 mV pp | met |
| Settling to 0.1 % with calibration | ≤ 40 µs | 16.4 to 20.6 µs | met |
| Input-referred noise, ss_hot | ≤ 40 nV/√Hz | 23.7 nV/√Hz (estimate from .noise) | met |
| Power, tt | ≤ 200 µW | 120.1 µW | met |
| Standby current, ff_hot | ≤ 1 µA | 0.54 µA | met |
| Ready after calibration | ≥ 0 µs | 18.11 to 18.14 µs | met |
| Gain change over the trim codes | ≤ 0.1 % | 0.002 to 0.010 % | met |
| Phase margin, signal loop | ≥ 45° | 93.3 to 96.4° | met |
| Phase margin, common-mode loops | ≥ 45° | 90.0 to 135.4° | met |
| Start-up | ≤ 10 µs | 1.09 to 2.36 µs | met |
| Model gain against the transistors, every corner | ≤ 0.5 % | 0.016, 0.063, 0.151, 0.061 % (tt, ss_hot, ss_cold, ff_hot) | met |
| Logic bench failures (Verilator, tt) | 0 | 0 | met |
| Unknown outputs after reset (Icarus, tt) | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 98.995 ns | met |
| Worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.1244 ns | met |
| Routing and DRC violations of the placed logic | 0 | 0 | met |
| Ready after settling (own row) | ≥ 0 µs | 9.12 to 13.14 µs | met |
| Zero-input wake after a full-scale wake, offset and ripple (own rows, tt) | ±20 µV, ≤ 20 mV | −0.01 µV, 1.67 mV pp | met |
| Feedback chopper Ron·Cfb (own row) | ≤ 25 ns | 0.35 to 11.9 ns | met |
| Output hold Ron (own row) | ≤ 2 kΩ | 68 to 1752 Ω | met |
| Hold open before the new feedback phase (own row) | ≥ 0 ns | 6.1 to 9.5 ns | met |
| vdd_sw drop at the logic's peak current (own row) | ≤ 30 mV | 15.5 to 25.0 mV | met |
| Power-up: ten flip-flops forced into harmful states, all cleared by `en_late` (own rows, tt) | ≥ 1 | 1, 1 | met |
| Power-up at gate level from the same forced start, 8 wakes in Icarus: failed checks, and `ready` after calibration (own rows) | 0, ≥ 0 µs | 0, 18.125 µs | met |
| Closed-loop bandwidth (reported) | | 197 to 282 kHz | |
| OTA offset at code 32 (reported, 8 samples at tt) | | −0.68 to 0.37 mV | |
| OTA offset at the best code (reported, 8 samples at tt) | | −58 to 62 µV | |
| Noise, stretch | ≤ 20 nV/√Hz | 23.7 nV/√Hz | missed (stretch) |

Each drawn block (`cap_array`, `chopper_in`, `chopper_fb`, `ota`, `cmfb`) ends SIGNOFF PASS in its
own configuration: the kit's DRC and LVS, and one row on its extraction. Four planted faults
are entries of the configurations, each a patch applied to a copy, and each is caught: no
substrate tie in the switch blocks (layout, `chopper_in`, caught by the kit's DRC), a Miller
capacitor off by a digit (circuit, caught by the `stability` row), two feedback units a side
in the capacitor array's generator (circuit, caught by the `model` row) and a SAR that skips
its last bit (logic, caught by `logic_bench`). The IP's own configuration ends SIGNOFF PASS,
every row with a limit is met and every part of the specification is built, and
`signoff/pending` holds the one stretch goal not met (noise, 23.7 against 20 nV/√Hz at ss_hot).
The transistor-level power-up wake (`benches/powerup.sp`) still stops on 'timestep too small' at
the first clock edge after `en_late` rises, so no row reads it; its circuit until `en_late` has
risen (`benches/powerup_reset.sp`) shows the forced flip-flops cleared, and the same forced
start runs through 8 whole wakes at gate level in Icarus beside the RTL
(`rtl/tb/run_powerup_gates.sh`).
Only SIGNOFF PASS is signed off.

The model's long records (`make model-records`, model only, not part of CI) and the datasheet
give the reading error over 1000 duty-cycled wakes: one sample at a random phase is up to
119 µV off at the input, from the chopper ripple, and a reading averaged over one 2 µs chopper
period up to 45.0 µV, from noise; `doc/datasheet.rst` has the whole table and the sampling
rule that follows from it.

## Run time

Whole-IP benches run with gear integration at reltol 1e-3. Against reltol 1e-4 that halved
the time points and moved the figures by at most 0.49 µV of offset, 0.09 mV of ripple and
0.017 V/V of gain at tt and ss_cold (wake and gain benches, `signoff sim`), each under a tenth
of its margin. The block benches of the comparator and the power switch set reltol 1e-4 for
themselves. ngspice's own trtol stays at 1, the value it forces for XSPICE decks. Looser
time-step control (xtrtol, chgtol) would cut a fifth to a half of the time, but then some runs
stop on NaN: the kit's OSDI models have no voltage limiting, a large step sends a Newton iterate
far off, and ngspice retries the step from that iterate (`doc/failures.rst`, 'Bench run time'
and 'Stops on NaN').

Time of one run of each bench in the clean-clone CI run of commit 314ad9d, where eight runs
share the 8 cores (one ngspice thread a run), taken from the run folders' file times (from the
command line's file to the end of the log):

| Bench | Simulated | s at tt | s, all corners | s a simulated µs | Runs in CI | s in all |
|---|---|---|---|---|---|---|
| `wake` | 72.5 µs | 317 to 351 | 309 to 398 | 4.3 to 5.5 | 32 | 10 911 |
| `gain` | 88.6 µs | 455 to 467 | 431 to 478 | 4.9 to 5.4 | 12 | 5 468 |
| `trim` | 3 × 53 µs | 336 | 293 to 420 | 1.8 to 2.6 | 4 | 1 380 |
| `model` (block decks and a 29.6 µs whole-IP run) | | 157 | 157 to 177 | | 4 | 660 |
| `rewake` | 90.5 µs | 372 | | 4.1 | 1 | 372 |
| `blk_power_switch` | | 94 | 87 to 94 | | 4 | 360 |
| `blk_clock_driver` | | 46 | 45 to 55 | | 4 | 199 |
| `blk_out_hold` | | 35 | 32 to 35 | | 4 | 133 |
| `ota_offset` | .op a code | 9 to 24 | | | 8 (tt) | 119 |
| `flow` (ORFS, 2 threads) | | 109 | | | 1 | 109 |
| `standby` | 6 µs | | 102 (ff_hot) | 17 | 1 | 102 |
| `powerup_reset` | 2.15 µs | 63 | | 29 | 1 | 63 |
| `loop` | .ac | 13 | 5 to 15 | | 4 | 41 |
| `logic` (Verilator and Icarus) | | 14 | | | 1 | 14 |
| `noise`, `blk_chopper_fb`, `powerup_gates` (Icarus) | .noise, .op, 266 µs of gates | | 0 to 4 | | 6 | 5 |

The runs add up to about 19 900 s. The last clean-clone CI run, of commit 314ad9d, took 3005 s
(50 minutes) on 8 cores; the commit after it changed only this README and the datasheet's
generated table. Two earlier runs of the same benches took 2973 s (97fa936, less the gate-level
power-up test) and 3059 s (183b0c8), with every figure the same, which is this machine's spread
from run to run. Of the 3005 s, the IP's sign-off took 2705 s for its rows and 218 s for its
three planted faults, and the builds, the five drawn blocks' own sign-offs and the tests the
rest. That is over the 30-minute aim, and the cause is the whole-IP transient benches: the
locked rows ask for 32 wakes and 12 gain runs, 16 400 s of the 19 900, and each runs at 4.3 to
5.5 s a simulated µs. The device models' evaluation holds that time: a `perf` profile of the
first 100 s of a tt wake (a manual ngspice run of the deck that `signoff sim` wrote) put 64 % of
the CPU in the PSP model's library (psp103.osdi) and 16 % more in the maths library it calls,
and KLU in place of Sparse left a tt wake at 339 against about 350 s. So the time goes with the
MOSFET count times the Newton iterations, and 386 of a whole-IP bench's 552 MOSFETs are the
switch drivers (239), the power switch with its isolation (79) and the controller's pin buffers
(68). About 70 % of the time points sit in the first nanoseconds after each chopper edge and at
the end of each blank (the fourth design review's count on the CI's gain records), and the
record lengths follow from what the rows read: the wake's full-scale periods before `ready` read
the release's tail (up to 62 % more ripple), and a wake record cut to 66.5 µs left seven ss_hot
runs unsettled (`doc/failures.rst`, 'Bench run time' and 'Offset reading at reltol 1e-3'). On a
machine with 2 cores the run would take about three hours. Bringing CI to the 30-minute aim
stays open with the fourth design review's run-time levers (exact clock edges, an earlier
`ready`, fewer time points at the edges).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | shunt voltage, ±25 mV differential at 0.3 to 0.9 V common mode |
| outp, outn | out | 20 × (inp − inn) around vdd/2, into 2 pF a side; held for the blank after each chopper edge |
| iref | in | 5 µA sunk into the IP, off in standby |
| clk | in | 8 MHz |
| en | in | asynchronous enable; also switches the logic's supply |
| ready | out | high once calibrated and settled, 0 while `en` is low |
| trim0 to trim5 | out | calibrated code, valid while `ready` is high, 0 while disabled |

## Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with XSPICE d_cosim, Verilator, Icarus Verilog (`iverilog` with `-g2012`), Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), KLayout's Python module under `$PYTHON_EXE` (default
`/opt/eda/bin/python3`), GNU make, Python 3 with venv, and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). `make setup` makes a virtual environment in
`build/venv` with numpy, scipy, matplotlib and pytest.

```
make wake      # builds the controller and the layouts, then one wake at the typical corner
make test      # the project's own tests (pytest) and the own layout rule check
make model-records   # the model bench at tt, then the model's long duty-cycled records
make signoff   # signoff run signoff/cupchop.toml, the whole sign-off of the IP
```

The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means every miss is on the pending list, `signoff/pending`, which CI prints. `bash .ci/run`
is what CI runs: it signs off every configuration in `signoff/` (the IP and each drawn block)
and runs `make test`.

Outside CI, `make layout-check` runs the kit's KLayout DRC and LVS and the own rule check on
each drawn block, and `make crossings` runs every block bench at the crossings of the ranges
that the corners leave out, writing `doc/crossings.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `cap_array.spice` is generated by `gen_cap_array.py` |
| `rtl/` | the controller `cupchop_ctrl.sv` and its d_cosim wrapper; `tb/` holds its Verilator testbench, the Icarus reset test and their runner, and the gate-level power-up test with its runner and the functional copy of the kit cell models it compiles |
| `flow/` | the controller through the stock OpenROAD flow: `config.mk`, `constraint.sdc` and `run_flow.sh` |
| `model/` | the behavioural model `cupchop_model.py`, its bench `model_bench.py` with the block decks it runs, and `records.py` for the long records |
| `layout/` | `draw_core.py` and `draw_ota.py` (klayout.db with IHP's PCells) on the shapes and devices of `primitives.py`, `check_rules.py`, and `merge_fingers.py`, which merges the fingers in the extraction of `chopper_in`, `chopper_fb`, `ota` and `cmfb` (`make extracted`) |
| `benches/` | ngspice decks, their post scripts, and block benches under `blocks/`; `rail_steps_*.spice`, the whole-IP benches' step limit while `vdd_sw` ramps, are generated by `gen_rail_steps.py`; `powerup_circuit.spice` is the circuit that `powerup.sp` and `powerup_reset.sp` share |
| `cupchop/` | raw-file reader and the measurements behind the post scripts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `scripts/` | gate-level synthesis of the controller, crossing runs, plots |
| `doc/` | datasheet, design review, design failures, crossing results, plots |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted bugs |
