G1 block bench: ota, cmfb and trim_dac, driven by the switch drivers and loaded as in the core

* G1's bias current, vcmi and vsg_ref (which sets the o1 common mode) come from the bias block,
* on its own supply. The drivers, the comparator and the pin buffers share vdrv, and G2 with its
* output loads sits on vddg2, so idd_ota_ua and idd_cmfb_ua count G1 alone.

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
vddg2 vddg2 0 {vdd}
vdrv vdrv 0 {vdd}
iiref vddb iref dc 5u

* controller outputs, chopping in phase A; calibration raises blank, cal, vg_rst and out_rst
vchop chop_s 0 0
vblank blank_s 0 0
vcal cal_s 0 0
vvgr vgr_s 0 0
vo1r o1r_s 0 0
voutr outr_s 0 0
vben ben_s 0 {vdd}
vcclk cclk_s 0 0

* trim code from one bench source
vcode code 0 32
bt0 t0_s 0 v='{vdd}*(floor(v(code)+0.5)-2*floor(floor(v(code)+0.5)/2))'
bt1 t1_s 0 v='{vdd}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))'
bt2 t2_s 0 v='{vdd}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))'
bt3 t3_s 0 v='{vdd}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))'
bt4 t4_s 0 v='{vdd}*(floor(floor(v(code)+0.5)/16)-2*floor(floor(v(code)+0.5)/32))'
bt5 t5_s 0 v='{vdd}*(floor(floor(v(code)+0.5)/32)-2*floor(floor(v(code)+0.5)/64))'

* controller pin buffers
xbchop chop chop_s vdrv vss sg13g2_buf_2
xbblank blank blank_s vdrv vss sg13g2_buf_2
xbcal cal cal_s vdrv vss sg13g2_buf_2
xbvgr vg_rst vgr_s vdrv vss sg13g2_buf_2
xbo1r o1_rst o1r_s vdrv vss sg13g2_buf_2
xboutr out_rst outr_s vdrv vss sg13g2_buf_2
xbben bias_en ben_s vdrv vss sg13g2_buf_2
xbcclk cmp_clk cclk_s vdrv vss sg13g2_buf_2
xbt0 t0 t0_s vdrv vss sg13g2_buf_2
xbt1 t1 t1_s vdrv vss sg13g2_buf_2
xbt2 t2 t2_s vdrv vss sg13g2_buf_2
xbt3 t3 t3_s vdrv vss sg13g2_buf_2
xbt4 t4 t4_s vdrv vss sg13g2_buf_2
xbt5 t5 t5_s vdrv vss sg13g2_buf_2

* switch drivers, en_late high
xdrv vdrv vss vdrv vdrv vss chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk
+ t0 t1 t2 t3 t4 t5
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b
+ clock_driver

xbias vddb vss iref ben benb vcmi vsg_ref vocm ib ib_g2 bias

* Inputs at vcmi through 50 ohm. A DC-only loop nulls the output, so the
* AC analyses see the open-loop amplifier at its balanced operating point.
ecm cm 0 vcmi 0 1
efb fbx 0 o1n o1p 100
rfb fbx fb 1
cfb fb 0 1e6
vac vd fb dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp vgp 50
rsn sn vgn 50

* device under test, CMFB loop opened at vcmc for AC only
xota vdd vss vgp vgn o1p o1n ib fl fr vcx o1r o1rb ben benb vbn ibdac ota
xcmfb vddc vss o1p o1n vsg_ref vcy vbn cmfb
xdac vdd vss fl fr dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b ibdac benb trim_dac
vbrk vcx vcy dc 0 ac 0
iinj 0 vcy dc 0 ac 0

* o1 loads as in the core: comparator into the controller's input buffer, output chopper into G2
xcmp vdrv vss o1p o1n cclk cmp comparator
xicmp cmp_b cmp vdrv vss sg13g2_buf_1
xchout vdd vss o1p o1n g2p g2n coa coab cob cobb chopper_out
xg2 vddg2 vss g2p g2n o2p o2n vsg_ref vocm ib_g2 outr outrb vcms vcms vdrv stage2

* o2 as in the driver bench: feedback chopper into 0.5 pF, hold into the ADC's 2 pF
xchfb vddg2 vss o2p o2n fbp fbn cfa cfab cfb cfbb chopper_fb
cfbp fbp 0 0.5p
cfbn fbn 0 0.5p
xhold vddg2 vss o2p o2n outp outn hd hdb out_hold
cadp outp 0 2p
cadn outn 0 2p

* shorts for gm, and a differential test current for the o1 capacitance
vgmp o1p gmp 0
vgmn o1n gmn 0
cgmp gmp 0 1e-18
cgmn gmn 0 1e-18
iop 0 o1p dc 0 ac 0
ion 0 o1n dc 0 ac 0

.control
set noaskquit
set failed = 0

* offset against code, codes 31 32 33 0 63
foreach code 31 32 33 0 63
  alter vcode dc = $code
  op
  let vosc = -v(vd)
  set vos$code = "$&vosc"
  if abs(v(o1p) - v(o1n)) > 0.01
    set failed = 1
  end
end
alter vcode dc = 32

* operating point at code 32
op
let supply = v(vdd)
set supply = "$&supply"
let vo1cm = (v(o1p) + v(o1n))/2*1e3
let vrefm = v(vsg_ref)*1e3
let iota = -i(vdd)*1e6
let icmfb = -i(vddc)*1e6
let o2d = (v(o2p) - v(o2n))*1e3
if abs(vo1cm - vrefm) > 50
  set failed = 1
end
echo "o1_cm_mv = $&vo1cm"
echo "vsg_ref_mv = $&vrefm"
echo "o2_diff_mv = $&o2d"
echo "idd_ota_ua = $&iota"
echo "idd_cmfb_ua = $&icmfb"

* gm with o1 shorted to ground for AC
alter cgmp capacitance = 1
alter cgmn capacitance = 1
ac dec 5 1k 10k
let gmv = real(i(vgmp) - i(vgmn))*1e6
let gmu = gmv[0]
echo "gm_us = $&gmu"
alter cgmp capacitance = 1e-18
alter cgmn capacitance = 1e-18

* differential gain, G2 on o1
* G2's Miller capacitor puts o1's pole at tens of Hz, so the pole is printed beside the 1 Hz
* gain. Above it o1 sees the nulling resistor, and the 0 dB crossing says nothing about G1.
ac dec 20 1 1meg
let adb = db(v(o1p) - v(o1n))
let gain0 = adb[0]
echo "gain_db = $&gain0"
meas ac pole_o1 when adb=gain0-3
echo "pole_o1_hz = $&pole_o1"

* CMFB loop gain by Middlebrook's voltage and current injection
alter vac acmag = 0
* pass 1 chopping with G2 on o1, pass 2 in calibration with the output chopper open
foreach pass 1 2
  if $pass = 2
    alter vblank dc = $supply
    alter vcal dc = $supply
    alter vvgr dc = $supply
    alter voutr dc = $supply
  end
  alter vbrk acmag = 1
  alter iinj acmag = 0
  ac dec 20 1k 10g
  let tv = -v(vcy)/v(vcx)
  set vplot = $curplot
  alter vbrk acmag = 0
  alter iinj acmag = 1
  ac dec 20 1k 10g
  let ratio = (1 + i(vbrk))/(-i(vbrk))
  let tvi = {$vplot}.tv
  let tloop = (tvi*ratio - 1)/(tvi + ratio + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fcross when tdb=0 fall=1
  meas ac phcross find tph at=fcross
  let pm = 180 + phcross
  let fcm = fcross/1e6
  if $pass = 1
    echo "pm_cmfb_deg = $&pm"
    echo "fc_cmfb_mhz = $&fcm"
  else
    echo "pm_cmfb_light_deg = $&pm"
    echo "fc_cmfb_light_mhz = $&fcm"
  end
end
alter iinj acmag = 0

* calibration: unity-gain frequency and the o1 capacitance that G1 integrates its offset on
alter vac acmag = 1
ac dec 20 1 1g
let adb = db(v(o1p) - v(o1n))
let gaincal = adb[0]
echo "gain_cal_db = $&gaincal"
meas ac ugf_light when adb=0
let ugfl = ugf_light/1e6
echo "ugf_light_mhz = $&ugfl"
alter vac acmag = 0
alter iop acmag = 1
alter ion acmag = -1
ac lin 1 1meg 1meg
let c_o1p = imag(1/v(o1p))/(2*pi*1e6)*1e15
let c_o1n = imag(-1/v(o1n))/(2*pi*1e6)*1e15
let c_o1_cal = max(c_o1p, c_o1n)
echo "c_o1_cal_ff = $&c_o1_cal"

* trim step and range, input-referred
let step = ($vos32 - $vos33)*1e6
let steplow = ($vos31 - $vos32)*1e6
let rangeup = ($vos0 - $vos32)*1e3
let rangedown = ($vos63 - $vos32)*1e3
echo "dac_step_uv = $&step"
echo "dac_step_low_uv = $&steplow"
echo "dac_range_up_mv = $&rangeup"
echo "dac_range_down_mv = $&rangedown"
let vos32 = $vos32*1e6
if $failed = 0
  echo "vos_code32_uv = $&vos32"
end
.endc
.end
