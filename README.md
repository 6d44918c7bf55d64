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

Every figure below comes from one `bash .ci/run` in a clean clone on 8 cores (commit c658fea),
from the schematic with all five drawn blocks extracted (`cap_array`, and `chopper_in`,
`chopper_fb`, `ota` and `cmfb` with their fingers merged). Corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 110 C); rows with mismatch
use 4 fixed-seed samples, the OTA offset rows 8.

| Row | Limit | Result | Status |
|---|---|---|---|
| Full-scale error, tt | ≤ 2 % | 0.054 to 0.076 % | met |
| Full-scale error, every corner | ≤ 2 % | 0.054 to 0.153 % | met |
| Closed-loop gain | 19.6 to 20.4 V/V | 19.942 to 20.015 V/V | met |
| Residual offset | ±20 µV | −2.5 to 2.8 µV | met |
| Ripple at the chopping frequency | ≤ 20 mV pp | 7.5 to 14.2 mV pp | met |
| Settling to 0.1 % with calibration | ≤ 40 µs | 16.4 to 20.5 µs | met |
| Input-referred noise, ss_hot | ≤ 40 nV/√Hz | 24.7 nV/√Hz (estimate from .noise) | met |
| Power, tt | ≤ 200 µW | 121.9 µW analog (the `power` row) + 8.5 µW logic (own row) = 130.4 µW | met |
| Standby current, ff_hot | ≤ 1 µA | 0.68 µA | met |
| Ready after calibration | ≥ 0 µs | 12.12 to 12.13 µs | met |
| Gain change over the trim codes | ≤ 0.1 % | 0.003 to 0.008 % | met |
| Phase margin, signal loop | ≥ 45° | 91.5 to 94.1° | met |
| Phase margin, common-mode loops | ≥ 45° | 90.7 to 133.2° | met |
| Start-up | ≤ 10 µs | 1.44 to 3.71 µs | met |
| Model gain against the transistors, every corner | ≤ 0.5 % | 0.018, 0.048, 0.151, 0.009 % (tt, ss_hot, ss_cold, ff_hot) | met |
| Logic bench failures (Verilator, tt) | 0 | 0 | met |
| Unknown outputs after reset (Icarus, tt) | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 99.010 ns | met |
| Worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.1177 ns | met |
| Routing and DRC violations of the placed logic | 0 | 0 | met |
| Ready after settling (own row) | ≥ 0 µs | 3.13 to 7.13 µs | met |
| G1's output stacks: least Vds − Vdsat, 8 samples, every corner (own row) | ≥ 50 mV | 62.2 to 78.8 mV | met |
| G1's open-loop gain (own row) | ≥ 60 dB | 60.6 to 64.9 dB | met |
| Controller's power at gate level, tt (own row) | ≤ 40 µW | 8.5 µW | met |
| Zero-input wake after a full-scale wake, offset and ripple (own rows, tt) | ±20 µV, ≤ 20 mV | 0.006 µV, 1.63 mV pp | met |
| Feedback chopper Ron·Cfb (own row) | ≤ 25 ns | 0.35 to 11.9 ns | met |
| Output hold Ron (own row) | ≤ 2 kΩ | 68 to 1752 Ω | met |
| Hold open before the new feedback phase (own row) | ≥ 0 ns | 6.1 to 9.5 ns | met |
| vdd_sw drop at the logic's peak current (own row) | ≤ 30 mV | 15.5 to 25.0 mV | met |
| Power-up: ten flip-flops forced into harmful states, all cleared by `en_late` (own rows, tt) | ≥ 1 | 1, 1 | met |
| Power-up at gate level from the same forced start, 8 wakes in Icarus: failed checks, and `ready` after calibration (own rows) | 0, ≥ 0 µs | 0, 12.125 µs | met |
| Closed-loop bandwidth (reported) | | 207 to 296 kHz | |
| OTA offset at code 32 (reported, 8 samples at tt) | | −0.56 to 1.02 mV | |
| OTA offset at the best code (reported, 8 samples at tt) | | −61 to 20 µV | |
| OTA offset at the SAR's code, and its distance from the best code (reported, 8 samples, every corner) | | 5 to 209 µV, −2 to 0 codes | |
| Noise, stretch | ≤ 20 nV/√Hz | 24.7 nV/√Hz | missed (stretch) |

Each drawn block (`cap_array`, `chopper_in`, `chopper_fb`, `ota`, `cmfb`) ends SIGNOFF PASS in its
own configuration: the kit's DRC and LVS, and a row on its extraction (the `ota` a second, reported one on the difference between its two o1 capacitances). Four planted faults
are entries of the configurations, each a patch applied to a copy, and each is caught: no
substrate tie in the switch blocks (layout, `chopper_in`, caught by the kit's DRC), a Miller
capacitor off by a digit (circuit, caught by the `stability` row), two feedback units a side
in the capacitor array's generator (circuit, caught by the `model` row) and a SAR that skips
its last bit (logic, caught by `logic_bench`). The IP's own configuration ends SIGNOFF PASS,
every row with a limit is met and every part of the specification is built, and
`signoff/pending` holds the one stretch goal not met (noise, 24.7 against 20 nV/√Hz at ss_hot).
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

Time of one run of each bench in the clean-clone CI run of commit c658fea, where eight runs
share the 8 cores (one ngspice thread a run), taken from the run folders' file times (from the
command line's file to the end of the log):

| Bench | Simulated | s at tt | s, all corners | s a simulated µs | Runs in CI | s in all |
|---|---|---|---|---|---|---|
| `wake` | 62.5 µs | 307 to 326 | 280 to 374 | 4.5 to 6.0 | 32 | 10 316 |
| `gain` | 82.6 µs | 411 to 417 | 399 to 481 | 4.8 to 5.8 | 12 | 5 196 |
| `logic_power` (gate-level controller) | 29.5 µs | 1 286 | | 44 | 1 | 1 286 |
| `trim` | 3 × 53 µs | 327 | 249 to 335 | 1.6 to 2.1 | 4 | 1 198 |
| `ota_offset` | .op a code, and a 6 µs SAR | 20 to 27 | 15 to 30 | | 32 | 682 |
| `model` (block decks and a 29.6 µs whole-IP run) | | 131 | 131 to 146 | | 4 | 550 |
| `rewake` | 78.5 µs | 296 | | 3.8 | 1 | 296 |
| `blk_power_switch` | | 76 | 68 to 77 | | 4 | 289 |
| `blk_clock_driver` | | 39 | 39 to 47 | | 4 | 178 |
| `blk_out_hold` | | 30 | 29 to 30 | | 4 | 119 |
| `powerup_reset` | 2.15 µs | 111 | | 52 | 1 | 111 |
| `standby` | 6 µs | | 79 (ff_hot) | 13 | 1 | 79 |
| `flow` (ORFS, 2 threads) | | 75 | | | 1 | 75 |
| `loop` | .ac | 11 | 6 to 12 | | 4 | 40 |
| `logic` (Verilator and Icarus) | | 15 | | | 1 | 15 |
| `blk_g1`, `noise`, `blk_chopper_fb`, `powerup_gates` (Icarus) | .op and .ac, .noise, .op, gates | | 0 to 4 | | 10 | 15 |

The runs add up to about 20 450 s. The last clean-clone CI run, of commit c658fea, took 3861 s
(64 minutes) on 8 cores; the commit after it changed only this README, the docs, the generated
table, the plots and the reason text of the pending list. Of the 3861 s, the IP's sign-off took
3555 s for its rows and 230 s for its three planted faults, and the builds, the five drawn
blocks' own sign-offs and the tests the rest. The previous run, of commit 314ad9d, took 3005 s.

That is over the 30-minute aim and over an hour, and the causes are measured. signoff starts
the benches in the order of the rows that read them, and the project's own rows come after the
locked ones, so ``logic_power``, a single run of 1 286 s, starts 2 266 s into the IP's sign-off,
when the whole-IP runs are done, and runs alone at the end: every other run had ended 2 564 s
into it. The whole-IP transient benches remain the bulk: the locked rows ask for 32 wakes and
12 gain runs, 15 500 s of the 20 450, at 4.5 to 6.0 s a simulated µs. The fourth design review's
levers are in: the controller's clock from an XSPICE oscillator (a quarter fewer time points than
a pulse clock with exact edges), ``ready`` 6 µs sooner, and the wake's offset periods 4 µs sooner,
which cut the wake and gain runs by about 5 % in all against commit 314ad9d. The device models'
evaluation holds the time: a `perf` profile of the first 100 s of a tt wake (a manual ngspice run
of the deck that `signoff sim` wrote, commit 314ad9d) put 64 % of the CPU in the PSP model's
library (psp103.osdi) and 16 % more in the maths library it calls, and KLU in place of Sparse left
a tt wake at 339 against about 350 s, so the time goes with the MOSFET count times the Newton
iterations; 386 of a whole-IP bench's 552 MOSFETs are the switch drivers, the power switch with
its isolation and the controller's pin buffers. `doc/failures.rst` ('Bench run time', 'Offset
reading at reltol 1e-3', 'Logic power bench') has the tries. On a machine with 2 cores the run
would take about three hours. What is left for the aim: a cheaper ``logic_power`` record (it
spends about 2.7 s of CPU at each clock edge of the 1 650-transistor gate-level netlist), and
fewer time points at the chopper edges.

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
