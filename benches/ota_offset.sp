G1 with its trim DAC in bench DC feedback, code swept, and the SAR's own code from the comparator

* G1's bias current, vcmi and vsg_ref come from the bias block, since vsg_ref, a replica of G2's input
* device, sets the o1 common mode on which the headroom of G1's output stacks depends.

* supplies and controls
vdd vdd 0 {vdd}
vss vss 0 0
iiref vdd iref dc 5u
ven bias_en 0 {vdd}
venb bias_enb 0 0

* o1 reset and comparator clock, one SAR bit a period
* The sweep's operating points take the DC values (reset open, comparator in precharge) and
* only the SAR's transient sees the pulses.
vrst o1r 0 dc 0 pulse({vdd} 0 250n 0.1n 0.1n 749.9n 1u)
vrstb o1rb 0 dc {vdd} pulse(0 {vdd} 250n 0.1n 0.1n 749.9n 1u)
vcclk cclk 0 dc 0 pulse(0 {vdd} 750n 0.1n 0.1n 124.9n 1u)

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

* The loop drives vd until v(o1p) = v(o1n), so the input offset is -v(vd).
ecm cm 0 vcmi 0 1
efb vd 0 o1n o1p 100
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp vgp 50
rsn sn vgn 50

* device under test
xota vdd vss vgp vgn o1p o1n ib_g1 fl fr vcmc o1r o1rb bias_en bias_enb vbn ibdac ota
xcmfb vdd vss o1p o1n vsg_ref vcmc vbn cmfb
xdac vdd vss fl fr t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b ibdac bias_enb trim_dac
xbias vdd vss iref bias_en bias_enb vcmi vsg_ref vocm ib_g1 ib_g2 bias

* o1 loads during calibration: the comparator and the open output chopper, whose G2 side
* out_rst holds at vsg_ref
* They are placed last because mismatch is drawn in netlist order, and the devices above must
* keep their samples.
xcmp vdd vss o1p o1n cclk cmp comparator
ccmp cmp 0 5f
xchout vdd vss o1p o1n vsg_ref vsg_ref vss vdd vss vdd chopper_out

.control
set noaskquit
set failed = 0
let best = 1
let bestcode = -1
let vos_code = vector(64)*0

* sweep, keeping the smallest |vos|
let code = 0
while code < 64
  alter vcode dc = code
  op
  let vos = -v(vd)
  let vos_code[code] = vos
  if abs(v(o1p) - v(o1n)) > 0.01
    set failed = 1
  end
  if abs(v(o1p) + v(o1n) - 2*v(vsg_ref)) > 0.2
    set failed = 1
  end
  if code = 32
    set vos32 = "$&vos"
  end
  if abs(vos) < abs(best)
    let best = vos
    let bestcode = code
  end
  let code = code + 1
end

* Headroom is the smallest Vds - Vdsat of the output stacks at code 32: sinks, NMOS and PMOS
* cascodes and both PMOS source groups, on both sides.
alter vcode dc = 32
op
let hsk1 = v(fl) - @n.xota.xnsk1.nsg13_lv_nmos[vdss]
let hsk2 = v(fr) - @n.xota.xnsk2.nsg13_lv_nmos[vdss]
let hcn1 = v(o1n) - v(fl) - @n.xota.xncs1.nsg13_lv_nmos[vdss]
let hcn2 = v(o1p) - v(fr) - @n.xota.xncs2.nsg13_lv_nmos[vdss]
let hcp1 = v(xota.sl) - v(o1n) - abs(@n.xota.xpcs1.nsg13_lv_pmos[vdss])
let hcp2 = v(xota.sr) - v(o1p) - abs(@n.xota.xpcs2.nsg13_lv_pmos[vdss])
let hsf1 = v(vdd) - v(xota.sl) - abs(@n.xota.xpsf1.nsg13_lv_pmos[vdss])
let hsf2 = v(vdd) - v(xota.sr) - abs(@n.xota.xpsf2.nsg13_lv_pmos[vdss])
let hsc1 = v(vdd) - v(xota.sl) - abs(@n.xota.xpsc1.nsg13_lv_pmos[vdss])
let hsc2 = v(vdd) - v(xota.sr) - abs(@n.xota.xpsc2.nsg13_lv_pmos[vdss])
let hsink = min(hsk1, hsk2)
let hcasn = min(hcn1, hcn2)
let hcasp = min(hcp1, hcp2)
let hsrcf = min(hsf1, hsf2)
let hsrcc = min(hsc1, hsc2)
let head = min(min(min(hsink, hcasn), min(hcasp, hsrcf)), hsrcc)
let headm = head*1e3
let vo1cm = (v(o1p) + v(o1n))/2*1e3
echo "headroom_mv: sink $&hsink ncas $&hcasn pcas $&hcasp src $&hsrcf srcc $&hsrcc"
echo "o1_cm_mv = $&vo1cm"
echo "best_code = $&bestcode"

if $failed = 0
  let before = $vos32*1e3
  let after = best*1e6
  echo "vos_before_mv = $&before"
  echo "vos_after_uv = $&after"
  echo "o1_headroom_mv = $&headm"
end

* SAR with the comparator, as cupchop_ctrl runs it
* The loop is opened and G1's inputs sit at vcmi, as vg_rst holds them through calibration.
* A bit is eight 8 MHz cycles: o1 reset in cycles 0 and 1, comparator clock in cycle 6. The
* transient stops at the edge that starts the next bit, where the decision is read and the
* trim code changes, and resumes from there so G1 and the comparator keep their history.
* When the transient's operating point needs gmin stepping, the first pause reports 'Too many
* iterations without convergence'. That is the direct attempt that gmin stepping then replaced.
alter efb gain = 0
alter ep gain = 0
alter en gain = 0
alter vcode dc = 32
save cmp vdd
set sar_failed = 0
stop when time > 1u
tran 10n 6u

let trim = 32
let probe = 32
let bit = 1
while bit <= 6

  * decision at the edge, a clean logic level or the run fails
  let decided = -1
  let t_end = bit*1u
  let last = length(time) - 1
  if time[last] > t_end - 1p
    let level = v(cmp)[last]/v(vdd)[last]
    if level > 0.8
      let decided = 1
    end
    if level < 0.2
      let decided = 0
    end
  end
  if decided < 0
    set sar_failed = 1
    break
  end
  echo "sar_trial: code $&trim decision $&decided"

  * keep or clear the bit tried, try the next one down
  if decided = 0
    let trim = trim - probe
  end
  let probe = floor(probe/2)
  let trim = trim + probe

  if bit < 6
    let t_next = t_end + 1u
    delete all
    stop when time > $&t_next
    alter vcode dc = $&trim
    resume
  end
  let bit = bit + 1
end

if $failed = 0
  if $sar_failed = 0
    let sar_vos = vos_code[trim]*1e6
    let sar_distance = trim - bestcode
    echo "sar_code = $&trim"
    echo "vos_sar_uv = $&sar_vos"
    echo "sar_code_distance = $&sar_distance"
  end
end
.endc
.end
