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

Every figure below comes from one `bash .ci/run` in a clean clone on 8 cores (commit e7c0553;
the run of 4c6daa0, with the same circuits and benches, gave the same figures),
from the schematic with all five drawn blocks extracted (`cap_array`, `chopper_in`,
`chopper_fb`, and `ota` and `cmfb` with their fingers merged). Corners are tt (1.2 V, 27 C),
ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 110 C); rows with mismatch
use 4 fixed-seed samples, the OTA offset rows 8.

| Row | Limit | Result | Status |
|---|---|---|---|
| Full-scale error, tt | ≤ 2 % | 0.030 to 0.051 % | met |
| Full-scale error, every corner | ≤ 2 % | 0.030 to 0.150 % | met |
| Closed-loop gain | 19.6 to 20.4 V/V | 19.960 to 20.018 V/V | met |
| Residual offset | ±20 µV | −3.9 to 3.3 µV | met |
| Ripple at the chopping frequency | ≤ 20 mV pp | 5.7 to 12.5 mV pp | met |
| Settling to 0.1 % with calibration | ≤ 40 µs | 16.4 to 20.6 µs | met |
| Input-referred noise, ss_hot | ≤ 40 nV/√Hz | 23.7 nV/√Hz (estimate from .noise) | met |
| Power, tt | ≤ 200 µW | 120.2 µW | met |
| Standby current, ff_hot | ≤ 1 µA | 0.54 µA | met |
| Ready after calibration | ≥ 0 µs | 18.11 to 18.14 µs | met |
| Gain change over the trim codes | ≤ 0.1 % | 0.002 to 0.011 % | met |
| Phase margin, signal loop | ≥ 45° | 93.3 to 96.4° | met |
| Phase margin, common-mode loops | ≥ 45° | 90.0 to 135.4° | met |
| Start-up | ≤ 10 µs | 1.09 to 2.36 µs | met |
| Model, logic bench, reset test, flow | | not built yet | pending |
| Ready after settling (own row) | ≥ 0 µs | 9.12 to 13.13 µs | met |
| Zero-input wake after a full-scale wake, offset and ripple (own rows, tt) | ±20 µV, ≤ 20 mV | 0.16 µV, 1.65 mV pp | met |
| Feedback chopper Ron·Cfb (own row) | ≤ 25 ns | 0.35 to 11.9 ns | met |
| Output hold Ron (own row) | ≤ 2 kΩ | 68 to 1752 Ω | met |
| Hold open before the new feedback phase (own row) | ≥ 0 ns | 6.1 to 9.5 ns | met |
| vdd_sw drop at the logic's peak current (own row) | ≤ 30 mV | 15.5 to 25.0 mV | met |
| Closed-loop bandwidth (reported) | | 197 to 282 kHz | |
| OTA offset at code 32 (reported, 8 samples at tt) | | −0.68 to 0.37 mV | |
| OTA offset at the best code (reported, 8 samples at tt) | | −58 to 62 µV | |
| Noise, stretch | ≤ 20 nV/√Hz | 23.7 nV/√Hz | missed (stretch) |

Each drawn block (`cap_array`, `chopper_in`, `chopper_fb`, `ota`, `cmfb`) ends SIGNOFF PASS in its
own configuration: the kit's DRC and LVS, and one row on its extraction. The planted layout
fault (no substrate tie in the switch blocks) and the planted Miller-capacitor fault are caught.
The IP's own configuration ends SIGNOFF OPEN: every row that is built is met, and the model, the
logic's bench and its flow are not built yet. The gate-level power-up bench (`benches/powerup.sp`)
still stops on 'timestep too small' and no row reads it (`signoff/pending`). Only SIGNOFF PASS is
signed off.

## Run time

Whole-IP benches run with gear integration at reltol 1e-3. Against reltol 1e-4 that halved
the time points and moved the figures by at most 0.49 µV of offset, 0.09 mV of ripple and
0.017 V/V of gain at tt and ss_cold (wake and gain benches, `signoff sim`), each under a tenth
of its margin. The block benches of the comparator and the power switch set reltol 1e-4 for
themselves. ngspice's own trtol stays at the value it forces for XSPICE decks
(`doc/failures.rst`, 'Bench run time').

Time of one run of each bench in the CI run of commit 4c6daa0 (the same circuits and benches
as e7c0553, with nothing else on the machine), where eight runs share the 8 cores (one ngspice
thread a run), taken from the run folders' file times:

| Bench | Simulated | s at tt | s at ss_cold | s a simulated µs | Runs in CI |
|---|---|---|---|---|---|
| `wake` | 72.5 µs | 478 | 522 | 5.8 to 8.8 | 32 |
| `gain` | 98.6 µs | 648 | 644 | 6.2 to 7.4 | 12 |
| `trim` | 3 × 53 µs | 515 | 492 | 2.6 to 3.8 | 4 |
| `rewake` | 90.5 µs | 604 | | 6.7 | 1 |
| `standby` | 6 µs | | | 17 (ff_hot) | 1 |
| `loop` | .ac | 24 | 72 | | 4 |
| `ota_offset` | .op | 18 | | | 8 (tt) |
| block benches with rows | | 0 to 131 | | | 16 |

That CI run took 4110 s (68 minutes) on 8 cores, and the IP's sign-off 3939 s of it. The run of
e7c0553, with a `make crossings` run beside it for 24 minutes, took 3719 s. Both are over the
30-minute aim and over an hour. The runs add up to about 28 800 s, because the locked rows ask
for 32 wakes and 12 gain runs of 70 to 100 µs each at 6 to 9 s a simulated µs, and the last
600 s are the `rewake` run alone, which signoff starts after every locked row's runs. Earlier
CI runs of nearly the same benches took 2444 to 3081 s on this machine, and a tt wake alone took
360 s in one `signoff sim` run and 500 s in another with the same number of time points, so the
machine's speed varies by a quarter or more from run to run. On a machine with 2 cores the run
would take about four hours. Bringing CI well under an hour is still open.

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
with XSPICE d_cosim, Verilator, Yosys with read_slang, KLayout's Python module under
`$PYTHON_EXE` (default `/opt/eda/bin/python3`), GNU make, Python 3 with venv, and the IHP
SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `make setup` makes a virtual environment in
`build/venv` with numpy, scipy, matplotlib and pytest.

```
make wake      # builds the controller and the layouts, then one wake at the typical corner
make test      # the project's own tests (pytest) and the own layout rule check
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
| `rtl/` | the controller `cupchop_ctrl.sv` and its d_cosim wrapper |
| `layout/` | `draw_core.py` and `draw_ota.py` (klayout.db with IHP's PCells), `check_rules.py`, and `merge_fingers.py`, which merges the fingers of the ota's and cmfb's extraction (`make extracted`) |
| `benches/` | ngspice decks, their post scripts, and block benches under `blocks/`; `rail_steps_*.spice`, the whole-IP benches' step limit while `vdd_sw` ramps, are generated by `gen_rail_steps.py` |
| `cupchop/` | raw-file reader and the measurements behind the post scripts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `scripts/` | gate-level synthesis of the controller, crossing runs, plots |
| `doc/` | datasheet, design review, design failures, crossing results, plots |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted bugs |
