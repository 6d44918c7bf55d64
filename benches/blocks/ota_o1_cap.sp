ota o1 capacitance testbench

* The ota is biased as in g1.sp: 5 uA reference, CMFB closed, DAC at code 32 and a DC-only
* loop that balances o1. The CMFB senses o1 through copies and drives vcmc through a choke
* with vcmc held for AC, so its own input capacitance stays out of the figure.
.include circuits/cmfb.spice
.include circuits/trim_dac.spice
.include circuits/bias.spice

* G1's bias current, vcmi and vsg_ref (which sets the o1 common mode) come from the bias block,
* on its own supply.

* supplies and controls
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
iiref vddb iref dc 5u
xbias vddb vss iref bias_en bias_enb vcmi vsg_ref vocm ib ib_g2 bias
ven bias_en 0 {vdd}
venb bias_enb 0 0
vrst o1r 0 0
vrstb o1rb 0 {vdd}

* trim code 32
vt5 t5 0 {vdd}
vt5b t5b 0 0
vlow lo 0 0
vhigh hi 0 {vdd}

* inputs at vcmi through 50 ohm, with the DC loop that nulls the output
ecm cm 0 vcmi 0 1
efb fbx 0 o1n o1p 100
rfb fbx fb 1
cfb fb 0 1e6
ep sp cm fb 0 0.5
en sn cm fb 0 -0.5
rsp sp vgp 50
rsn sn vgn 50

xota vdd vss vgp vgn o1p o1n ib fl fr vcx o1r o1rb bias_en bias_enb vbn ibdac ota
xdac vdd vss fl fr lo lo lo lo lo t5 hi hi hi hi hi t5b ibdac bias_enb trim_dac

* CMFB on copies of o1, DC path to vcmc only
esp o1ps 0 o1p 0 1
esn o1ns 0 o1n 0 1
xcmfb vdd vss o1ps o1ns vsg_ref vcy vbn cmfb
lchoke vcx vcy 1e6
chold vcx 0 1

* differential test current into o1
iop 0 o1p dc 0 ac 1
ion 0 o1n dc 0 ac -1

.control
set noaskquit
op
let offset_mv = abs(v(o1p) - v(o1n))*1e3
let o1_cm_mv = (v(o1p) + v(o1n))/2*1e3
let vref_mv = v(vsg_ref)*1e3
echo "o1_offset_mv = $&offset_mv"
echo "o1_cm_mv = $&o1_cm_mv"
set failed = 0
if offset_mv > 10
  set failed = 1
end
if abs(o1_cm_mv - vref_mv) > 50
  set failed = 1
end

* C = Im(I/V)/omega on each side, with the other side driven in antiphase
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c_o1p_ff = imag(1/v(o1p))/omega*1e15
let c_o1n_ff = imag(-1/v(o1n))/omega*1e15
let c_o1_ff = max(c_o1p_ff, c_o1n_ff)
let c_o1_diff_ff = c_o1p_ff - c_o1n_ff
echo "c_o1p_ff = $&c_o1p_ff"
echo "c_o1n_ff = $&c_o1n_ff"
if $failed = 0
  echo "c_o1_ff = $&c_o1_ff"
  echo "c_o1_diff_ff = $&c_o1_diff_ff"
end
.endc
.end
