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

Every figure below comes from one `bash .ci/run` in a clean clone on 8 cores (commit 8d524b5),
from the schematic with all five drawn blocks extracted (`cap_array`, and `chopper_in`,
`chopper_fb`, `ota` and `cmfb` with their fingers merged) and the wires between them estimated
from a stated floorplan (`circuits/core_wires.spice`). Corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 110 C); rows with mismatch
use 4 fixed-seed samples, the OTA offset rows 8.

| Row | Limit | Result | Status |
|---|---|---|---|
| Full-scale error, tt | ≤ 2 % | 0.050 to 0.072 % | met |
| Full-scale error, every corner | ≤ 2 % | 0.050 to 0.146 % | met |
| Closed-loop gain | 19.6 to 20.4 V/V | 19.945 to 20.015 V/V | met |
| Residual offset | ±20 µV | −2.5 to 2.8 µV | met |
| Ripple at the chopping frequency | ≤ 20 mV pp | 7.6 to 14.3 mV pp | met |
| Settling to 0.1 % with calibration | ≤ 40 µs | 16.4 to 18.5 µs | met |
| Input-referred noise, ss_hot | ≤ 40 nV/√Hz | 24.3 nV/√Hz (estimate from .noise) | met |
| Power, tt | ≤ 200 µW | 121.9 µW analog (the `power` row) + 8.5 µW logic (own row) = 130.4 µW | met |
| Standby current, ff_hot | ≤ 1 µA | 0.68 µA | met |
| Ready after calibration | ≥ 0 µs | 12.12 to 12.13 µs | met |
| Gain change over the trim codes | ≤ 0.1 % | 0.002 to 0.010 % | met |
| Phase margin, signal loop | ≥ 45° | 91.5 to 94.1° | met |
| Phase margin, common-mode loops | ≥ 45° | 90.7 to 133.1° | met |
| Start-up | ≤ 10 µs | 1.44 to 3.69 µs | met |
| Model gain against the transistors, every corner | ≤ 0.5 % | 0.041, 0.005, 0.098, 0.074 % (tt, ss_hot, ss_cold, ff_hot) | met |
| Logic bench failures (Verilator, tt) | 0 | 0 | met |
| Unknown outputs after reset (Icarus, tt) | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 99.010 ns | met |
| Worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.1177 ns | met |
| Routing and DRC violations of the placed logic | 0 | 0 | met |
| Ready after settling (own row) | ≥ 0 µs | 5.12 to 7.13 µs | met |
| G1's output stacks: least Vds − Vdsat, 8 samples, every corner (own row) | ≥ 50 mV | 62.2 to 78.8 mV | met |
| G1's open-loop gain (own row) | ≥ 60 dB | 60.6 to 64.9 dB | met |
| Controller's power at gate level, tt (own row) | ≤ 40 µW | 8.5 µW | met |
| Zero-input wake after a full-scale wake, offset and ripple (own rows, tt) | ±20 µV, ≤ 20 mV | 0.006 µV, 1.62 mV pp | met |
| Feedback chopper Ron·Cfb (own row) | ≤ 25 ns | 0.35 to 11.9 ns | met |
| Output hold Ron (own row) | ≤ 2 kΩ | 68 to 1752 Ω | met |
| Hold open before the new feedback phase (own row) | ≥ 0 ns | 6.1 to 9.5 ns | met |
| vdd_sw drop at the logic's peak current (own row) | ≤ 30 mV | 15.5 to 25.0 mV | met |
| Comparator: wrong decisions at ±70 mV on o1, the least the SAR must resolve, o1 common mode 0.53 to 0.97 V (own row) | 0 | 0 at every corner | met |
| Power-up: ten flip-flops forced into harmful states, all cleared by `en_late` (own rows, tt) | ≥ 1 | 1, 1 | met |
| Power-up at gate level from the same forced start, 8 wakes in Icarus: failed checks, and `ready` after calibration (own rows) | 0, ≥ 0 µs | 0, 12.125 µs | met |
| Closed-loop bandwidth (reported) | | 211 to 302 kHz | |
| ADC acquisition to 0.1 % of full scale, 2 pF a side reset to vdd/2 and reconnected (reported, `acquire`) | | 3.4 to 5.4 µs | |
| OTA offset at code 32 (reported, 8 samples at tt) | | −0.56 to 1.02 mV | |
| OTA offset at the best code (reported, 8 samples at tt) | | −61 to 20 µV | |
| OTA offset at the SAR's code, and its distance from the best code (reported, 8 samples, every corner) | | 5 to 209 µV, −2 to 0 codes | |
| Noise, stretch | ≤ 20 nV/√Hz | 24.3 nV/√Hz | missed (stretch) |

Each drawn block (`cap_array`, `chopper_in`, `chopper_fb`, `ota`, `cmfb`) ends SIGNOFF PASS in its
own configuration: the kit's DRC and LVS, and a row on its extraction (the `ota` a second, reported one on the difference between its two o1 capacitances). Four planted faults
are entries of the configurations, each a patch applied to a copy, and each is caught: no
substrate tie in the switch blocks (layout, `chopper_in`, caught by the kit's DRC), a Miller
capacitor off by a digit (circuit, caught by the `stability` row), two feedback units a side
in the capacitor array's generator (circuit, caught by the `model` row) and a SAR that skips
its last bit (logic, caught by `logic_bench`). The IP's own configuration ends SIGNOFF PASS,
every row with a limit is met and every part of the specification is built, and
`signoff/pending` holds the one stretch goal not met (noise, 24.3 against 20 nV/√Hz at ss_hot).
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

Time of one run of each bench in the clean-clone CI run of commit 8d524b5, where eight runs
share the 8 cores (one ngspice thread a run), taken from the run folders' file times (from the
command line's file to the end of the log):

| Bench | Simulated | s at tt | s, all corners | s a simulated µs | Runs in CI | s in all |
|---|---|---|---|---|---|---|
| `wake` | 62.5 µs | 338 to 357 | 332 to 425 | 5.3 to 6.8 | 32 | 11 567 |
| `gain` | 82.6 µs | 474 to 489 | 467 to 510 | 5.7 to 6.2 | 12 | 5 847 |
| `acquire` (two cores, one controller) | 53.1 µs | 627 | 627 to 660 | 11.8 to 12.4 | 4 | 2 591 |
| `trim` | 3 × 53 µs | 412 | 332 to 418 | 2.1 to 2.6 | 4 | 1 543 |
| `ota_offset` | .op a code, and a 6 µs SAR | 25 to 28 | 18 to 40 | | 32 | 876 |
| `model` (block decks and a 29.6 µs whole-IP run) | | 154 | 147 to 168 | | 4 | 622 |
| `rewake` | 78.5 µs | 412 | | 5.2 | 1 | 412 |
| `logic_power` (gate-level controller from a forced state) | 6.75 µs | 370 | | 55 | 1 | 370 |
| `blk_power_switch` | | 89 | 80 to 93 | | 4 | 349 |
| `blk_out_hold` | | 52 | 52 to 56 | | 4 | 217 |
| `blk_clock_driver` | | 55 | 49 to 55 | | 4 | 206 |
| `blk_g1` | | 32 | 24 to 35 | | 4 | 114 |
| `powerup_reset` | 2.15 µs | 113 | | 53 | 1 | 113 |
| `standby` | 6 µs | | 86 (ff_hot) | 14 | 1 | 86 |
| `blk_comparator` | | 15 | 15 to 19 | | 4 | 69 |
| `flow` (ORFS, 2 threads) | | 66 | | | 1 | 66 |
| `loop` | .ac | 11 | 8 to 11 | | 4 | 40 |
| `logic` (Verilator and Icarus) | | 14 | | | 1 | 14 |
| `noise`, `blk_chopper_fb`, `powerup_gates` (Icarus) | .noise, .op, gates | | 0 to 5 | | 6 | 6 |

The runs add up to about 25 100 s. The last clean-clone CI run, of commit 8d524b5, took 3637 s
(61 minutes) on 8 cores; the commits after it change only this README, the docs, the generated
table and the plots. Of the 3637 s, the IP's sign-off took 3191 s for its rows and 322 s for its
three planted faults, and the builds, the five drawn blocks' own sign-offs and the tests the
rest. The run before, of commit 2183b89, took 3329 s and failed on a planted fault whose patch
no longer applied to the redrawn array's generator (`tests/test_faults.py` now checks every
patch); the one before that, of commit c658fea, took 3861 s.

That is over the 30-minute aim, and the causes are measured. The locked rows ask for 32 wakes
and 12 gain runs, 17 400 s of the 25 100, which alone keep the 8 cores busy for 36 minutes at 5.3
to 6.8 s a simulated µs; they ran from the start of the IP's sign-off to 2 317 s into it. The
acquisition bench (R4-12 of the fourth design review), whose record holds two cores, adds
2 590 s; signoff starts benches in the order of the rows that read them and the project's own
rows after the locked ones, so it started 2 485 s in, and its four runs ended 3 152 s in, the
last of the sign-off. The gate-level ``logic_power`` bench, which ran alone at the end of the
previous CI for 1 286 s, now starts from a forced register state and takes 370 s. ngspice holds
trtol at 1 for any deck with an XSPICE device: the core alone with ideal controls at trtol 7
(the trim bench's deck) takes 68 time points at each chopper edge and 53 at the end of each
blank, where the whole IP takes 167 and 131, and the controller's bridges, its pin buffers and
the decoupling change those counts by under 4 %. Looser settings stop some runs on NaN, and
shorter records read a slow tail of the earlier input step (``doc/failures.rst``, 'Bench run
time'). The device models' evaluation holds the time: a `perf` profile of the first 100 s of a
tt wake (a manual ngspice run of the deck that `signoff sim` wrote, commit 314ad9d) put 64 % of
the CPU in the PSP model's library (psp103.osdi) and 16 % more in the maths library it calls,
so the time goes with the MOSFET count times the Newton iterations; 386 of a whole-IP bench's
552 MOSFETs are the switch drivers, the power switch with its isolation and the controller's pin
buffers. On a machine with 2 cores the run would take about three and a half hours.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | shunt voltage, ±25 mV differential at 0.3 to 0.9 V common mode |
| outp, outn | out | 20 × (inp − inn) around vdd/2, into 2 pF a side; held for the blank after each chopper edge |
| iref | in | 5 µA sunk into the IP, off in standby |
| clk | in | 8 MHz |
| en | in | asynchronous enable; also switches the logic's supply; may be high while the supply ramps |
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
| `circuits/` | one hand-written SPICE subcircuit a block; `cap_array.spice` is generated by `gen_cap_array.py`, and `core_wires.spice`, the wire estimates between the drawn blocks, by `gen_core_wires.py` (`make wires`) |
| `rtl/` | the controller `cupchop_ctrl.sv` and its d_cosim wrapper; `tb/` holds its Verilator testbench, the Icarus reset test and their runner, and the gate-level power-up test with its runner and the functional copy of the kit cell models it compiles |
| `flow/` | the controller through the stock OpenROAD flow: `config.mk`, `constraint.sdc` and `run_flow.sh` |
| `model/` | the behavioural model `cupchop_model.py`, its bench `model_bench.py` with the block decks it runs, and `records.py` for the long records |
| `layout/` | `draw_core.py` and `draw_ota.py` (klayout.db with IHP's PCells) on the shapes and devices of `primitives.py`, `check_rules.py`, and `merge_fingers.py`, which merges the fingers in the extraction of `chopper_in`, `chopper_fb`, `ota` and `cmfb` (`make extracted`) |
| `benches/` | ngspice decks, their post scripts, and block benches under `blocks/`; `rail_steps_*.spice`, the whole-IP benches' step limit while `vdd_sw` ramps, are generated by `gen_rail_steps.py`; `powerup_circuit.spice` is the circuit that `powerup.sp` and `powerup_reset.sp` share, `clock_8m.spice` the bench clock of the decks that clock the controller, and `ctrl_gates.spice` the gate-level controller of `standby.sp` and `logic_power.sp` |
| `cupchop/` | raw-file reader and the measurements behind the post scripts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `scripts/` | gate-level synthesis of the controller, crossing runs, plots |
| `doc/` | datasheet, design review, design failures, crossing results, plots |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted bugs |
