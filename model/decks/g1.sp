cupchop model: G1 with its CMFB, trim DAC, comparator and output chopper
* The output chopper is open, as in the blank, so the o1 capacitance is what the o1 reset
* discharges. A DC-only loop nulls o1, so the AC runs see G1 at its balanced operating point.

* G1's bias current, vcmi and vsg_ref (which sets the o1 common mode) come from the bias block,
* on its own supply.

vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
iiref vddb iref dc 5u
xbias vddb vss iref bias_en bias_enb vcmi vsg_ref vocm ib ib_g2 bias
ven bias_en 0 {vdd}
venb bias_enb 0 0
vrst o1r 0 0
vrstb o1rb 0 {vdd}
vcoa coa 0 0
vcoab coab 0 {vdd}
vcob cob 0 0
vcobb cobb 0 {vdd}
vclk cclk 0 0

* trim code 32, code 33 by altering vt0
vt0 t0 0 0
vt0b t0b 0 {vdd}
vt5 t5 0 {vdd}
vt5b t5b 0 0
vlow lo 0 0
vhigh hi 0 {vdd}

* inputs at vcmi through 50 ohm, with the DC loop that nulls o1
ecm cm 0 vcmi 0 1
efb fbx 0 o1n o1p 100
rfb fbx fb 1
cfb fb 0 1e6
vac vd fb dc 0 ac 0
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rsp sp vgp 50
rsn sn vgn 50

xota vdd vss vgp vgn o1p o1n ib fl fr vcmc o1r o1rb bias_en bias_enb vbn ibdac ota
xcmfb vdd vss o1p o1n vsg_ref vcmc vbn cmfb
xdac vdd vss fl fr t0 lo lo lo lo t5 t0b hi hi hi hi t5b ibdac bias_enb trim_dac
xcmp vdd vss o1p o1n cclk cmp comparator
xchout vdd vss o1p o1n g2p g2n coa coab cob cobb chopper_out
vg2p g2p 0 {vdd/2}
vg2n g2n 0 {vdd/2}

* shorts for gm, open unless altered
vgmp o1p gmp 0
vgmn o1n gmn 0
cgmp gmp 0 1e-18
cgmn gmn 0 1e-18

* test current into o1
iop 0 o1p dc 0 ac 0
ion 0 o1n dc 0 ac 0

.control
set noaskquit

* trim step from the offsets at codes 32 and 33
op
let vos = -v(vd)
let o1d = abs(v(o1p) - v(o1n))
set vos32 = "$&vos"
echo "o1_balance = $&o1d"
alter vt0 dc = {vdd}
alter vt0b dc = 0
op
let vos = -v(vd)
set vos33 = "$&vos"
alter vt0 dc = 0
alter vt0b dc = {vdd}
let trim_step = $vos32 - $vos33
echo "trim_step = $&trim_step"

* gain at 1 Hz and gm with o1 shorted
alter vac acmag = 1
ac lin 1 1 1
let gain1_db = db(v(o1p) - v(o1n))
echo "gain1_db = $&gain1_db"
alter cgmp capacitance = 1
alter cgmn capacitance = 1
ac lin 1 1k 1k
let gm1 = real(i(vgmp) - i(vgmn))
echo "gm1 = $&gm1"
alter cgmp capacitance = 1e-18
alter cgmn capacitance = 1e-18

* input capacitance at 100 kHz, one side's current
ac lin 1 100k 100k
let g1_input_cap = imag((v(sp) - v(vgp)) / 50 / v(vgp)) / (2*pi*100e3)
echo "g1_input_cap = $&g1_input_cap"

* input-referred noise beside the chopping frequency
noise v(o1p, o1n) vac lin 21 490k 510k
setplot previous
let noise_g1 = mean(inoise_spectrum)
echo "noise_g1 = $&noise_g1"

* o1 capacitance from a differential test current
alter vac acmag = 0
alter iop acmag = 1
alter ion acmag = -1
ac lin 1 1meg 1meg
let c_o1p = imag(1/v(o1p))/(2*pi*1e6)
let c_o1n = imag(-1/v(o1n))/(2*pi*1e6)
let c_o1 = (c_o1p + c_o1n) / 2
echo "c_o1 = $&c_o1"
.endc
.end
