G1 block bench: ota, cmfb and trim_dac with ideal bias

* G1's bias current, vcmi and vsg_ref (which sets the o1 common mode) come from the bias block,
* on its own supply.

* supplies and controls
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
iiref vddb iref dc 5u
xbias vddb vss iref bias_en bias_enb vcmi vsg_ref vocm ib ib_g2 bias
ven bias_en 0 {vdd}
venb bias_enb 0 0
vrst o1r 0 0
vrstb o1rb 0 {vdd}

* trim code from one bench source
vcode code 0 32
bt0 t0 0 v='{vdd}*(floor(v(code)+0.5)-2*floor(floor(v(code)+0.5)/2))'
bt1 t1 0 v='{vdd}*(floor(floor(v(code)+0.5)/2)-2*floor(floor(v(code)+0.5)/4))'
bt2 t2 0 v='{vdd}*(floor(floor(v(code)+0.5)/4)-2*floor(floor(v(code)+0.5)/8))'
bt3 t3 0 v='{vdd}*(floor(floor(v(code)+0.5)/8)-2*floor(floor(v(code)+0.5)/16))'
bt4 t4 0 v='{vdd}*(floor(floor(v(code)+0.5)/16)-2*floor(floor(v(code)+0.5)/32))'
bt5 t5 0 v='{vdd}*(floor(floor(v(code)+0.5)/32)-2*floor(floor(v(code)+0.5)/64))'
bt0b t0b 0 v='{vdd}-v(t0)'
bt1b t1b 0 v='{vdd}-v(t1)'
bt2b t2b 0 v='{vdd}-v(t2)'
bt3b t3b 0 v='{vdd}-v(t3)'
bt4b t4b 0 v='{vdd}-v(t4)'
bt5b t5b 0 v='{vdd}-v(t5)'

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
xota vdd vss vgp vgn o1p o1n ib fl fr vcx o1r o1rb bias_en bias_enb vbn ibdac ota
xcmfb vddc vss o1p o1n vsg_ref vcy vbn cmfb
xdac vdd vss fl fr t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b ibdac bias_enb trim_dac
vbrk vcx vcy dc 0 ac 0
iinj 0 vcy dc 0 ac 0

* comparator estimate, G2 through the output chopper, shorts for gm
ccmpp o1p 0 15f
ccmpn o1n 0 15f
cg2p o1p 0 1e-18
cg2n o1n 0 1e-18
vgmp o1p gmp 0
vgmn o1n gmn 0
cgmp gmp 0 1e-18
cgmn gmn 0 1e-18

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
let vo1cm = (v(o1p) + v(o1n))/2*1e3
let vrefm = v(vsg_ref)*1e3
let iota = -i(vdd)*1e6
let icmfb = -i(vddc)*1e6
if abs(vo1cm - vrefm) > 50
  set failed = 1
end
echo "o1_cm_mv = $&vo1cm"
echo "vsg_ref_mv = $&vrefm"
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

* differential gain and unity-gain frequency
ac dec 20 1 1g
let adb = db(v(o1p) - v(o1n))
let gain0 = adb[0]
echo "gain_db = $&gain0"
meas ac ugf_light when adb=0
let ugfl = ugf_light/1e6
echo "ugf_light_mhz = $&ugfl"
alter cg2p capacitance = 0.5p
alter cg2n capacitance = 0.5p
ac dec 20 1 1g
let adb = db(v(o1p) - v(o1n))
meas ac ugf_heavy when adb=0
let ugfh = ugf_heavy/1e6
echo "ugf_mhz = $&ugfh"

* CMFB loop gain by Middlebrook's voltage and current injection
alter vac acmag = 0
* pass 1 with G2 on o1, pass 2 with the comparator alone
foreach pass 1 2
  if $pass = 2
    alter cg2p capacitance = 1e-18
    alter cg2n capacitance = 1e-18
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
