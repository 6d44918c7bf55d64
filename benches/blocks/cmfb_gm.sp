cmfb common-mode transconductance testbench

* Biased as in the core: the tails mirror the OTA's stacked vbn diode at 1.5 uA, and vsg_ref
* comes from a replica of the G2 input device at 3.75 uA. Both o1 nodes sit at vsg_ref, and vcmc
* drives two copies of the OTA's CMFB-fed PMOS sources with their drains 0.3 V below vdd.
vvdd vdd 0 {vdd}
ibn vdd vbn 1.5u
xnbn1 vbn vbn vbm 0 sg13_lv_nmos w=6u l=5u ng=2
xnbn2 vbm vbn 0 0 sg13_lv_nmos w=6u l=5u ng=2
xpv vsg_ref vsg_ref vdd vdd sg13_lv_pmos w=10u l=2u ng=2
ivsg vsg_ref 0 3.75u

vcm o1 vsg_ref dc 0 ac 1
xdut vdd 0 o1 o1 vsg_ref vcmc vbn cmfb

vsl sl 0 {vdd - 0.3}
xps1 d1 vcmc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4
vm1 d1 sl 0
xps2 d2 vcmc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4
vm2 d2 sl 0

.control
op
let vcmc_mv = v(vcmc) * 1e3
let source_ua = i(vm1) * 1e6
echo "vcmc_mv = $&vcmc_mv"
echo "source_ua = $&source_ua"

* current into one PMOS source per volt of o1 common mode, well below the loop's poles
ac lin 1 1k 1k
let gm_cm_us = mag(i(vm1)) * 1e6
echo "gm_cm_us = $&gm_cm_us"
.endc
.end
