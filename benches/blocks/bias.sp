cupchop bias block testbench

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vrf vrf 0 {vdd}
iref vrf irefp pwl(0 0 2u 0 2.001u 5u)
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
venb enb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)

xdut vdd 0 irefp en enb vcmi vsg_ref vocm ib_g1 ib_g2 bias

* G1 and G2 bias inputs
vm1 vdl d1 0
xpl1 ib_g1 ib_g1 d1 d1 sg13_lv_pmos w=2u l=2u ng=2
vm2 vdl d2 0
xpl2 ib_g2 ib_g2 d2 d2 sg13_lv_pmos w=2u l=2u ng=2

* virtual ground resets onto the input capacitors
vin pl 0 0.6
rsw1 vcmi c1 1k
c1 c1 pl 10p
rsw2 vcmi c2 1k
c2 c2 pl 10p
rvg1 vcmi 0 1g

* G2 gates and G1 CMFB through the reset switches
rsg vsg_ref cg 2k
cg cg 0 16p
cocm vocm 0 100f

.control
tran 2n 30u
let idd = -i(vdd)
meas tran idd_off avg idd from=1.5u to=2u
meas tran idd_on avg idd from=28u to=30u
meas tran vcmi_v avg v(vcmi) from=28u to=30u
meas tran vsg_ref_v avg v(vsg_ref) from=28u to=30u
meas tran vocm_v avg v(vocm) from=28u to=30u
meas tran ib1 avg i(vm1) from=28u to=30u
meas tran ib2 avg i(vm2) from=28u to=30u

* start-up: last time any output sits outside 1 % of its final value
let errc = abs(v(vcmi) / vcmi_v - 1)
let errs = abs(v(vsg_ref) / vsg_ref_v - 1)
let erro = abs(v(vocm) / vocm_v - 1)
let err1 = abs(i(vm1) / ib1 - 1)
let err2 = abs(i(vm2) / ib2 - 1)
let errw = max(max(max(errc, errs), max(erro, err1)), err2)
meas tran tlast when errw = 0.01 fall=last
let startup_us = (tlast - 2u) * 1e6
let idd_off_na = idd_off * 1e9
let idd_on_ua = idd_on * 1e6
let ib_g1_ua = ib1 * 1e6
let ib_g2_ua = ib2 * 1e6
echo "vcmi_v = $&vcmi_v"
echo "vsg_ref_v = $&vsg_ref_v"
echo "vocm_v = $&vocm_v"
echo "ib_g1_ua = $&ib_g1_ua"
echo "ib_g2_ua = $&ib_g2_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "startup_us = $&startup_us"
.endc
.end
