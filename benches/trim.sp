cupchop trim bench: closed-loop gain of the core at trim codes 0, 32 and 63
* The controls come from bench sources with 1 ns edges in place of the logic:
* reset until 5 us, then chopping from phase A with a 250 ns blank after every edge.
* +25 mV until 29 us, then -25 mV; each gain is taken over the last four periods of a level.
* A forced code leaves up to 8 mV of G1 offset uncorrected, whose transient decays through
* rhigh (about 11 us), so each level is held 24 us before it is read.
.param vcm=0.6
.param code=32
.include circuits/core.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 5u

vsrcp srcp 0 pwl(0 {vcm+12.5m} 29u {vcm+12.5m} 29.005u {vcm-12.5m})
vsrcn srcn 0 pwl(0 {vcm-12.5m} 29u {vcm-12.5m} 29.005u {vcm+12.5m})
rsrcp srcp inp 50
rsrcn srcn inn 50

* control sequence
vben bias_en 0 pwl(0 0 0.2u 0 0.201u {vdd})
vcal cal 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vvgr vg_rst 0 pwl(0 {vdd} 4.875u {vdd} 4.876u 0)
voutr out_rst 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vchop chop 0 pulse(0 {vdd} 6u 1n 1n 0.999u 2u)
vblank blank 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 6.25u {vdd} 6.251u 0 7u 0) r=6u
vo1r o1_rst 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 6.25u {vdd} 6.251u 0 7u 0) r=6u
vcclk cmp_clk 0 0
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5 0 {vdd*floor(code/32)}

xcore vdd 0 vdd vdd 0 inp inn outp outn iref chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk
+ t0 t1 t2 t3 t4 t5 cmp core
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn)
let gains = vector(3)
let index = 0
foreach code 0 32 63
  alterparam code = $code
  reset
  tran 5n 53u 0 20n
  let vdiff = v(outp) - v(outn)
  meas tran vhigh avg vdiff from=21u to=29u
  meas tran vlow avg vdiff from=45u to=53u
  let gain = (vhigh - vlow) / 50m
  echo "gain_code$code = $&gain"
  let const.gains[const.index] = gain
  let const.index = const.index + 1
end
setplot const
let shift = 100 * (vecmax(gains) - vecmin(gains)) / mean(gains)
echo "gain_shift_pct = $&shift"
.endc
.end
