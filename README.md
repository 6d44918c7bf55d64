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

Every figure below comes from one `bash .ci/run` in a clean clone on 8 cores (commit 4c70bd5),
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
| Residual offset | ±20 µV | −2.8 to 5.7 µV | met |
| Ripple at the chopping frequency | ≤ 20 mV pp | 6.9 to 14.9 mV pp | met |
| Settling to 0.1 % with calibration | ≤ 40 µs | 16.4 to 18.5 µs | met |
| Input-referred noise, ss_hot | ≤ 40 nV/√Hz | 24.3 nV/√Hz (estimate from .noise) | met |
| Power, tt | ≤ 200 µW | 125.1 µW analog (the `power` row) + 8.5 µW logic (own row) = 133.6 µW | met |
| Standby current, ff_hot | ≤ 1 µA | 0.695 µA | met |
| Ready after calibration | ≥ 0 µs | 12.12 to 12.13 µs | met |
| Gain change over the trim codes | ≤ 0.1 % | 0.002 to 0.010 % | met |
| Phase margin, signal loop | ≥ 45° | 91.5 to 94.1° | met |
| Phase margin, common-mode loops | ≥ 45° | 90.7 to 133.1° | met |
| Start-up | ≤ 10 µs | 1.44 to 3.71 µs | met |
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
| Power-up with `en` tied high, 1 µs ramp, same forced start let go as `vdd_sw` passes 0.5 V: let go before `en_late`, all cleared as it rises, `ready` high before the record ends 0.6 µs after the ramp, calibration running then (own rows, every corner) | ≥ 1, ≥ 1, 0, ≥ 1 | 1, 1, 0, 1 | met |
| `vdd_sw` over vdd as `en_late` rises with `en` tied high: 1 µs ramp (whole IP), 20 µs ramp (power switch alone) (own rows) | ≥ 0.85, ≥ 0.89 | 0.911 to 0.958, 0.989 to 0.995 | met |
| Closed-loop bandwidth (reported) | | 211 to 302 kHz | |
| vdd as `en_late` rises with `en` tied high, 1 µs and 20 µs ramps (reported) | | 0.73 to 1.06 V, 0.62 to 0.97 V | |
| ADC acquisition to 0.1 % of full scale, 2 pF a side reset to vdd/2 and reconnected (reported, `acquire`) | | 3.4 to 5.4 µs | |
| OTA offset at code 32 (reported, 8 samples at tt) | | −0.56 to 1.02 mV | |
| OTA offset at the best code (reported, 8 samples at tt) | | −61 to 20 µV | |
| OTA offset at the SAR's code, and its distance from the best code (reported, 8 samples, every corner) | | 5 to 209 µV, −2 to 0 codes | |
| Residual offset, stretch | ±5 µV | −2.8 to 5.7 µV | missed (stretch) |
| Noise, stretch | ≤ 20 nV/√Hz | 24.3 nV/√Hz | missed (stretch) |

Each drawn block (`cap_array`, `chopper_in`, `chopper_fb`, `ota`, `cmfb`) ends SIGNOFF PASS in its
own configuration: the kit's DRC and LVS, and a row on its extraction (the `ota` a second, reported one on the difference between its two o1 capacitances). Four planted faults
are entries of the configurations, each a patch applied to a copy, and each is caught: no
substrate tie in the switch blocks (layout, `chopper_in`, caught by the kit's DRC), a Miller
capacitor off by a digit (circuit, caught by the `stability` row), two feedback units a side
in the capacitor array's generator (circuit, caught by the `model` row) and a SAR that skips
its last bit (logic, caught by `logic_bench`). The IP's own configuration ends SIGNOFF PASS,
every row with a limit is met and every part of the specification is built, and
`signoff/pending` holds the two stretch goals not met (residual offset, 5.7 µV in one ff_hot
mismatch sample against ±5 µV; noise, 24.3 against 20 nV/√Hz at ss_hot).
The transistor-level power-up wake (`benches/powerup.sp`) still stops on 'timestep too small' at
the first clock edge after `en_late` rises, so no row reads it; its circuit until `en_late` has
risen (`benches/powerup_reset.sp`) shows the forced flip-flops cleared, and the same forced
start runs through 8 whole wakes at gate level in Icarus beside the RTL
(`rtl/tb/run_powerup_gates.sh`). With `en` tied high while the supply ramps
(`benches/powerup_en_high.sp`), the power switch holds the controller's reset until vdd has
passed its supply level, so the same forced start is cleared at every corner; that record ends
0.6 µs after the ramp, with calibration running.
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

Time of one run of each bench in the clean-clone CI run of commit 4c70bd5, where eight runs
share the 8 cores (one ngspice thread a run), taken from the run folders' file times (from the
command line's file to the end of the log). The machine of that run was slower than the one of
the CI run before it: the wake decks took 554 to 597 s at tt against 338 to 357 s, and a probe
of the first 30 us of one tt wake deck took 268 s of CPU with the new power switch and 273 s with
the old one on this machine, so the difference is the machine's.

| Bench | Simulated | s at tt | s, all corners | s a simulated µs | Runs in CI | s in all |
|---|---|---|---|---|---|---|
| `wake` | 62.5 µs | 554 to 597 | 534 to 664 | 8.5 to 10.6 | 32 | 18 677 |
| `gain` | 82.6 µs | 735 to 789 | 735 to 849 | 8.9 to 10.3 | 12 | 9 314 |
| `acquire` (two cores, one controller) | 53.1 µs | 974 | 930 to 974 | 17.5 to 18.3 | 4 | 3 784 |
| `trim` | 3 × 53 µs | 732 | 554 to 732 | 3.5 to 4.6 | 4 | 2 635 |
| `ota_offset` | .op a code, and a 6 µs SAR | 34 to 45 | 26 to 54 | | 32 | 1 246 |
| `model` (block decks and a 29.6 µs whole-IP run) | | 272 | 251 to 272 | | 4 | 1 048 |
| `powerup_en_high` (gate-level controller, `en` tied high) | 1.6 µs | 245 | 228 to 245 | 142 to 153 | 4 | 947 |
| `rewake` | 78.5 µs | 678 | | 8.6 | 1 | 678 |
| `blk_power_switch` | | 161 | 148 to 176 | | 4 | 635 |
| `logic_power` (gate-level controller from a forced state) | 6.75 µs | 468 | | 69 | 1 | 468 |
| `blk_clock_driver` | | 89 | 75 to 99 | | 4 | 360 |
| `blk_out_hold` | | 89 | 75 to 92 | | 4 | 338 |
| `blk_g1` | | 56 | 40 to 62 | | 4 | 200 |
| `powerup_reset` | 2.15 µs | 152 | | 71 | 1 | 152 |
| `standby` | 6 µs | | 120 (ff_hot) | 20 | 1 | 120 |
| `flow` (ORFS, 2 threads) | | 96 | | | 1 | 96 |
| `blk_comparator` | | 22 | 21 to 29 | | 4 | 95 |
| `blk_power_switch_ramp` | 22 µs | 20 | 19 to 21 | | 4 | 81 |
| `loop` | .ac | 19 | 14 to 19 | | 4 | 66 |
| `logic` (Verilator and Icarus) | | 21 | | | 1 | 21 |
| `noise`, `blk_chopper_fb`, `powerup_gates` (Icarus) | .noise, .op, gates | | 0 to 5 | | 6 | 6 |

The runs add up to about 41 000 s. The last clean-clone CI run, of commit 4c70bd5, took 5965 s
(99 minutes) on 8 cores with an empty HOME; the commit after it changes only this README and the
docs. Of the 5965 s, the IP's sign-off took 5220 s for its rows and 565 s for its three planted
faults, and the builds, the five drawn blocks' own sign-offs and the tests the rest. The run
before it, of commit 5b9a21c (the same circuit with the supply level's devices earlier in the
power switch's netlist), stopped one wake run on a NaN (``doc/failures.rst``, 'Power-up with en
already high') and was ended by hand before its verdict. The CI run of commit 8d524b5, on a faster machine, took
3637 s.

That is over the 30-minute aim, and the causes are measured. The locked rows ask for 32 wakes
and 12 gain runs, 28 000 s of the 41 000 on this machine, which alone keep the 8 cores busy for
58 minutes at 8.5 to 10.6 s a simulated µs; they ran from the start of the IP's sign-off to
3 720 s into it. The acquisition bench (R4-12 of the fourth design review), whose record holds
two cores, adds 3 780 s; signoff starts benches in the order of the rows that read them and the
project's own rows after the locked ones, so it started 4 010 s in, and the last runs of the
sign-off (``acquire``, ``powerup_en_high`` and ``rewake``) ended 4 960 to 5 010 s in. The
gate-level ``logic_power`` bench starts from a forced register state and takes 468 s here, and
the gate-level ``powerup_en_high`` bench costs about 150 s a simulated µs, so its record ends
0.6 µs after the ramp. ngspice holds
trtol at 1 for any deck with an XSPICE device: the core alone with ideal controls at trtol 7
(the trim bench's deck) takes 68 time points at each chopper edge and 53 at the end of each
blank, where the whole IP takes 167 and 131, and the controller's bridges, its pin buffers and
the decoupling change those counts by under 4 %. Looser settings stop some runs on NaN, and
shorter records read a slow tail of the earlier input step (``doc/failures.rst``, 'Bench run
time'). The device models' evaluation holds the time: a `perf` profile of the first 100 s of a
tt wake (a manual ngspice run of the deck that `signoff sim` wrote, commit 314ad9d) put 64 % of
the CPU in the PSP model's library (psp103.osdi) and 16 % more in the maths library it calls,
so the time goes with the MOSFET count times the Newton iterations; 395 of a whole-IP bench's
561 MOSFETs are the switch drivers, the power switch with its isolation and the controller's pin
buffers. On a machine with 2 cores the run would take about five and a half hours at this machine's speed.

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
