cupchop noise bench: input-referred noise of the unchopped path around the chopping frequency
* Choppers held in phase A, so this is the path whose noise near 500 kHz the chopper brings
* down to 1 to 10 kHz. ngspice has no periodic noise analysis: this is an estimate from .noise.
* Same noiseless DC path as the loop bench. Figures come from benches/noise_post.py.
.param vcm=0.6
.include benches/open_core.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref dc 5u

* one source drives both inputs differentially, through 50 ohm a side
vnin nin 0 dc 0 ac 1
vcmsrc cm 0 {vcm}
esrcp srcp cm nin 0 0.5
esrcn srcn cm nin 0 -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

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

xcore vdd 0 vdd vdd 0 inp inn outp outn o2p o2n o2p o2n vcmc vcmc vcms vcms vgp vgn iref chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp core_open
cloadp outp 0 2p
cloadn outn 0 2p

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
noise v(outp,outn) vnin lin 201 490k 510k
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
