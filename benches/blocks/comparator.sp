cupchop comparator testbench

* The 1 mV decisions need a tighter tolerance than the whole-IP runs, so this bench sets its own.
.option reltol=1e-4

* Smallest o1 difference at a decision
* The SAR must decide right whenever G1's residual is over half a trim step. After o1_rst, G1
* integrates that residual on o1 for 4 cycles of 125 ns, and its own gain bends the ramp, since
* tau = A*C/gm (about 300 ns) is shorter than t = 500 ns:
*   dV = A*Vos*(1 - exp(-t*gm/(A*C)))
* From blk_g1 in calibration, the least is at ss_cold: step 102.8 uV so Vos = 51.4 uV, gm 353 uS,
* A 64.9 dB (1752), C 63.4 fF, dV = 71.7 mV. ss_hot, with the least gm and the most C, gives
* 73.7 mV. The architecture's 0.25 mV step would give 108 mV at ss_hot; the drawn DAC's steps are
* 103 to 199 uV. The bench decides at +-70 mV.
.param dmin=70m

vdd vdd 0 {vdd}

* comparator clock through the controller's pin buffer and the switch driver
* The other controls hold the calibration state. Decisions every 250 ns, where the SAR makes one
* a microsecond, since nothing in the comparator settles for longer than the 125 ns low phase.
vcclk cclk_s 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
xbcclk cmp_clk cclk_s vdd 0 sg13g2_buf_2
xdrv vdd 0 vdd vdd 0 0 vdd vdd vdd 0 vdd vdd cmp_clk 0 0 0 0 0 vdd
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b
+ clock_driver

* o1 common mode 0.53, 0.75 and 0.97 V; at each +dmin, -dmin, +1 mV, -1 mV
* Every decision is the opposite of the one before, and the input moves 20 ns after each clock
* edge, so it has settled by the next one.
vcm cm 0 pwl(0 0.53 1120n 0.53 1121n 0.75 2120n 0.75 2121n 0.97)
vd vd 0 pwl(0 {dmin} 120n {dmin} 121n {-dmin} 370n {-dmin} 371n 1m 620n 1m 621n -1m
+ 870n -1m 871n {dmin} 1120n {dmin} 1121n {-dmin} 1370n {-dmin} 1371n 1m 1620n 1m 1621n -1m
+ 1870n -1m 1871n {dmin} 2120n {dmin} 2121n {-dmin} 2370n {-dmin} 2371n 1m 2620n 1m 2621n -1m)
bp sp 0 v = v(cm) + v(vd) / 2
bn sn 0 v = v(cm) - v(vd) / 2

* o1 in calibration: G1 and its CMFB, and the open output chopper, whose G2 side out_rst holds
* at vsg_ref, the o1 common mode
* G1 drives o1 from megohms, but a decision takes about a nanosecond, over which o1 is held by its
* capacitance alone; 200k lets o1 settle between decisions. G1 with its CMFB and trim DAC puts
* 53.6 fF on each o1 at tt (the blk_g1 deck in calibration without the comparator and the output
* chopper); 50 fF here keeps the kickback from being understated.
rsp sp o1p 200k
rsn sn o1n 200k
cop o1p 0 50f
con o1n 0 50f
xchout vdd 0 o1p o1n cm cm coa coab cob cobb chopper_out

* device under test, into the controller's input buffer
xdut vdd 0 o1p o1n cclk cmp comparator
xicmp cmp_b cmp vdd 0 sg13g2_buf_1

.control
* Steps up to 5 ns between edges; the step control resolves the decisions themselves.
tran 1n 3.1u 0 5n
let half = v(vdd)[0] / 2
let big = 0
let small = 0
let tres = 0
let kick = 0
let kick_diff = 0
let kdiff = v(o1p) - v(o1n) - v(vd)

* twelve decisions, each read just before the next clock edge
let k = 0
while k < 12
  let tedge = 100n + k * 250n
  let tread = tedge + 245n
  meas tran dec find v(cmp) at = $&tread
  let want = 1 - (k - 2 * floor(k / 2))
  let wrong = (dec gt half) ne want
  let slot = k - 4 * floor(k / 4)
  if slot < 2
    let big = big + wrong
  else
    let small = small + wrong
  end

  * clock edge at the comparator to the output's edge
  * The operating point may leave the latch already holding the first decision.
  let tfrom = tedge - 2n
  if k > 0
    meas tran tck when v(cclk) = $&half rise=1 from=$&tfrom
    meas tran tcmp when v(cmp) = $&half cross=1 from=$&tck
    let tres = max(tres, (tcmp - tck) * 1e9)
  end

  * kickback over the decision
  let tto = tedge + 15n
  meas tran kmax max v(o1p) from=$&tfrom to=$&tto
  meas tran kmin min v(o1p) from=$&tfrom to=$&tto
  meas tran kdmax max kdiff from=$&tfrom to=$&tto
  meas tran kdmin min kdiff from=$&tfrom to=$&tto
  let kick = max(kick, (kmax - kmin) * 1e3)
  let kick_diff = max(kick_diff, max(abs(kdmax), abs(kdmin)) * 1e3)
  let k = k + 1
end

* clock edge at the comparator
meas tran ck10 when v(cclk) = {0.1 * vdd} rise=1
meas tran ck90 when v(cclk) = {0.9 * vdd} rise=1
let cclk_rise_ns = (ck90 - ck10) * 1e9

echo "wrong_decisions = $&big"
echo "wrong_1mv = $&small"
echo "resolve_ns = $&tres"
echo "kick_mv = $&kick"
echo "kick_diff_mv = $&kick_diff"
echo "cclk_rise_ns = $&cclk_rise_ns"
.endc
.end
