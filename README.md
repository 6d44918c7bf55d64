# cupchop

cupchop is a capacitively coupled chopper instrumentation amplifier for per-rail current
telemetry, built on IHP SG13G2 with sg13_lv devices only. It amplifies the drop across a
package shunt (±25 mV, 0.3 to 0.9 V common mode, 50 Ω a side) by 20 V/V into the 2 pF
sampling capacitor of a telemetry ADC. Each time it is enabled it nulls its first-stage offset
with a 6-bit current trim found by a SAR, then chops at 500 kHz and raises `ready` once the
output has settled. The output chopper is blanked for 250 ns after every chopper edge, so the
gain is the capacitor ratio whatever the switch resistances are.

```
 inp ─50Ω─┐                                    ┌────────── CH_FB ◄──────────────┐
 inn ─50Ω─┤ CH_IN ── Cin 10p ──┬─ vg ─┬─ Cfb 0.5p                               │
          │                    │      │                                         │
          │           rhigh 1M + vg_rst to vcmi                                 │
          │                    └─► G1 folded cascode ─► CH_OUT ─► G2 PMOS CS ───┴─► outp/outn ─ 2 pF each
          │                        ▲  ▲  │ o1p/o1n (o1_rst)  (blank)  ▲ Cc, CMFB2, out_rst
          │          trim DAC (6b) ┘  │  └─► StrongARM ─► cmp ─┐
          │                      CMFB1│                        │
 clk, en ─┴─► cupchop_ctrl (SystemVerilog, d_cosim) ◄──────────┘
              chop, blank ─► clock_driver (kit standard cells) ─► switch gates
 iref 5 µA ─► bias ─► every block
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from one `signoff run
signoff/cupchop.toml` of this revision in a clean clone on 8 cores. Gain-bench figures were read
again from that run's raw files by the corrected post script (see `doc/failures.rst`, "Tail-current
probe name"). Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 110 C), ss_cold (1.08 V, -20 C) and
ff_hot (1.32 V, 110 C); rows with mismatch use 4 fixed-seed samples.

| Row | Limit | Result | Status |
|---|---|---|---|
| Full-scale error, tt | ≤ 2 % | 0.68 to 0.73 % | met |
| Full-scale error, every corner | ≤ 2 % | worst 1.11 % (ss_hot); no value at ss_cold, vcm 0.3 and 0.6 | pending |
| Closed-loop gain | 19.6 to 20.4 V/V | 19.71 to 19.87 V/V; 20.96 V/V small-signal at ss_cold, vcm 0.9 | pending |
| Residual offset | ±20 µV | within ±1.4 µV in 29 of 32 runs; 3 ss_cold samples give no value | pending |
| Ripple at the chopping frequency | ≤ 20 mV pp | 75.6 to 141 mV pp (spikes at the chopper edges) | pending |
| Settling to 0.1 % with calibration | ≤ 40 µs | 16.4 µs (tt) to 20.4 µs (ss_hot) | pending (ss_cold) |
| Input-referred noise, ss_hot | ≤ 40 nV/√Hz | 24.5 nV/√Hz (estimate from .noise) | met |
| Power, tt | ≤ 200 µW | 119 µW | met |
| Standby current, ff_hot | ≤ 1 µA | 5.39 µA | pending |
| Ready after calibration | ≥ 0 µs | 18.1 µs | pending (ss_cold) |
| Gain change over the trim codes | ≤ 0.1 % | 0.028 % (tt) to 0.142 % (ss_hot) | pending |
| Phase margin, signal loop | ≥ 45° | 83° (ss_cold) to 96° | met |
| Phase margin, common-mode loops | ≥ 45° | 90° (ff_hot, calibration state) to 164° | met |
| Start-up | ≤ 10 µs | 3.1 to 9.3 µs | pending (ss_cold) |
| Ready after settling (own row) | ≥ 0 µs | 9.1 µs (ss_hot) to 13.1 µs | pending (ss_cold) |
| Closed-loop bandwidth (reported) | | 204 to 354 kHz | |
| OTA offset at code 32 (reported, 8 samples) | | −0.97 to 1.24 mV at tt | |
| OTA offset at the best code (reported) | | −74 to 48 µV at tt | |
| Model, logic bench, reset test, flow | | not built yet | pending |

The residual offset is far inside its limit; it has not been checked against a hand estimate
of the switches' charge-injection mismatch yet.

`signoff/pending` lists every open row with its reason and best figure, and every part not
built yet. That run ended SIGNOFF FAIL, because the gain bench's post script failed on every
run and most open rows were not yet on the list. With the corrected post script and the present list,
the same simulations leave only pending misses (SIGNOFF OPEN); no second full run has confirmed
that yet. The whole CI run (`bash .ci/run`) took 5234 s on 8 cores, most of it the 32 wake and 12 gain
runs. The longest single bench run is a wake at tt, about 18 minutes on one core.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | in | shunt voltage, ±25 mV differential at 0.3 to 0.9 V common mode |
| outp, outn | out | 20 × (inp − inn) around vdd/2, into 2 pF a side |
| iref | in | 5 µA sunk into the IP, off in standby |
| clk | in | 8 MHz |
| en | in | asynchronous enable |
| ready | out | high once calibrated and settled, low while `en` is low |
| trim0 to trim5 | out | calibrated code, valid while `ready` is high, 32 while disabled |

## Tools and set-up

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45
with XSPICE d_cosim, Verilator, Yosys with read_slang, GNU make, Python 3 with venv, and the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `make setup` makes a virtual environment
in `build/venv` with numpy, scipy, matplotlib and pytest.

Two commands do all the set-up on a fresh machine:

```
make wake     # builds the controller, then one wake at the typical corner, printing offset, ripple, trim code and ready time
make test     # the project's own tests (pytest)
```

`make signoff` runs `signoff run signoff/cupchop.toml`, the whole sign-off. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is on the
pending list, `signoff/pending`, which CI prints. `bash .ci/run` is what CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block; `cap_array.spice` is generated by `gen_cap_array.py` |
| `rtl/` | the controller `cupchop_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, their post scripts, and block benches under `blocks/` |
| `cupchop/` | raw-file reader and the measurements behind the post scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | gate-level synthesis of the controller, plots |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for planted bugs |
