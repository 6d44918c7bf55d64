cupchop model: couplings of the drawn capacitor array and the Miller capacitor
* Each copy of the array has one net driven and the others held at 0 V, so every current
* into a held net reads one coupling of the extracted array.

vplp dplp 0 dc 0 ac 1
xplp 0 dplp 0 gp1 gn1 0 0 cap_array
vgp1 gp1 0 0
vgn1 gn1 0 0

vpln dpln 0 dc 0 ac 1
xpln 0 0 dpln gp2 gn2 0 0 cap_array
vgp2 gp2 0 0
vgn2 gn2 0 0

vfbp dfbp 0 dc 0 ac 1
xfbp 0 0 0 gp3 gn3 dfbp 0 cap_array
vgp3 gp3 0 0
vgn3 gn3 0 0

vfbn dfbn 0 dc 0 ac 1
xfbn 0 0 0 gp4 gn4 0 dfbn cap_array
vgp4 gp4 0 0
vgn4 gn4 0 0

* everything seen from vgp
vvg dvg 0 dc 0 ac 1
xvg 0 0 0 dvg 0 0 0 cap_array

* G2's Miller capacitor as stage2 sizes it
vmil dmil 0 dc 0 ac 1
xmil dmil 0 cap_cmim @MILLER@

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let c_plp = imag(i(vgp1)) / omega
let c_pln = imag(i(vgp2)) / omega
let c_fbp = imag(i(vgp3)) / omega
let c_fbn = imag(i(vgp4)) / omega
let c_vg = -imag(i(vvg)) / omega
let miller = -imag(i(vmil)) / omega
echo "c_plp_vgp = $&c_plp"
echo "c_pln_vgp = $&c_pln"
echo "c_fbp_vgp = $&c_fbp"
echo "c_fbn_vgp = $&c_fbn"
echo "c_vgp_total = $&c_vg"
echo "miller = $&miller"
.endc
.end
