# cupchop

cupchop is a capacitively coupled chopper instrumentation amplifier for per-rail current
telemetry, built on IHP SG13G2 with sg13_lv devices only. It amplifies the drop across a
package shunt (±25 mV, 0.3 to 0.9 V common mode) by 20 V/V into the 2 pF sampling capacitor of
a telemetry ADC. Each time it is enabled it nulls its first-stage offset with a 6-bit current
trim found by a SAR, then chops at 500 kHz and raises `ready`.

RESULTS_PLACEHOLDER
