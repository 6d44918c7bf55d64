cupchop loop bench: loop gains and bandwidth with the choppers held in phase A
* Each loop is opened in turn with 1 GH and closed for AC through 1 F. The signal loop has
* no DC path through Cfb, so a noiseless 20 Mohm with 100 MH from each output to its virtual
* ground sets the operating point (DC gain 21, nothing above 1 kHz moves by 0.05 %).
* Figures come from benches/loop_post.py.
.param vcm=0.6
.include benches/open_core.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 5u

* both inputs at vcm through 50 ohm, AC drive for the closed-loop run
vsrcp srcp 0 dc {vcm} ac 0
vsrcn srcn 0 dc {vcm} ac 0
rsrcp srcp inp 50
rsrcn srcn inn 50

* choppers held in phase A, resets off, trim at its reset code
vchop chop 0 0
vblank blank 0 0
vcal cal 0 0
vvgr vg_rst 0 0
vo1r o1_rst 0 0
voutr out_rst 0 0
vben bias_en 0 {vdd}
vcclk cmp_clk 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

xcore vdd 0 vdd vdd 0 inp inn outp outn o2p o2n fbsp fbsn vcmc_drv vcmc vcms_drv vcms vgp vgn iref chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp core_open
cloadp outp 0 2p
cloadn outn 0 2p

* signal loop break, at G2's outputs before the hold
lbrkp o2p fbsp 1e9
lbrkn o2n fbsn 1e9
cinjp injp fbsp 1
cinjn injn fbsn 1
vinjp injp 0 dc 0 ac 0
vinjn injn 0 dc 0 ac 0

* G1 common-mode loop break
lbrkc vcmc_drv vcmc 1e9
cinjc injc vcmc 1
vinjc injc 0 dc 0 ac 0

* G2 common-mode loop break
lbrkg vcms_drv vcms 1e9
cinjg injg vcms 1
vinjg injg 0 dc 0 ac 0

* bench DC path, phase A polarity: outn to vgp, outp to vgn
rdcp outn dcp 20meg noisy=0
ldcp dcp vgp 100meg
rdcn outp dcn 20meg noisy=0
ldcn dcn vgn 100meg

.control
op
let outdiff = 1000 * (v(outp) - v(outn))
echo "op_outdiff_mv = $&outdiff"
if abs(outdiff) > 10
  echo "Error: the operating point leaves $&outdiff mV across the outputs, more than 10 mV"
end

* differential loop
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 40 100 200meg
write loop_diff.raw v(o2p) v(o2n) v(fbsp) v(fbsn)
alter vinjp ac = 0
alter vinjn ac = 0

* G1 common-mode loop, output chopper closed
alter vinjc ac = 1
ac dec 40 100 1g
write loop_cm1.raw v(vcmc_drv) v(vcmc)
alter vinjc ac = 0

* G2 common-mode loop
alter vinjg ac = 1
ac dec 40 100 1g
write loop_cm2.raw v(vcms_drv) v(vcms)
alter vinjg ac = 0

* closed-loop bandwidth, loops closed
alter lbrkp = 1e-9
alter lbrkn = 1e-9
alter lbrkc = 1e-9
alter lbrkg = 1e-9
alter cinjg = 1e-18
alter cinjp = 1e-18
alter cinjn = 1e-18
alter cinjc = 1e-18
alter vsrcp ac = 0.5
alter vsrcn ac = -0.5
ac dec 40 100 100meg
write loop_closed.raw v(outp) v(outn) v(srcp) v(srcn)
alter vsrcp ac = 0
alter vsrcn ac = 0
alter lbrkc = 1e9
alter cinjc = 1

* G1 common-mode loop in the calibration state: output chopper open, virtual grounds and outputs reset
alter vcal dc = $&vdd
alter vblank dc = $&vdd
alter vvgr dc = $&vdd
alter voutr dc = $&vdd
alter vinjc ac = 1
ac dec 40 100 1g
write loop_cm1_cal.raw v(vcmc_drv) v(vcmc)
.endc
.end
