cap_array capacitor ratio testbench

* Four copies of the array, each with one plate net driven and both virtual grounds held
* at 0 V, so every current into a virtual ground reads one coupling of the extracted array.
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

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
* coupling from each driven net into each virtual ground, F
let c_plp_vgp = imag(i(vgp1)) / omega
let c_plp_vgn = imag(i(vgn1)) / omega
let c_pln_vgp = imag(i(vgp2)) / omega
let c_pln_vgn = imag(i(vgn2)) / omega
let c_fbp_vgp = imag(i(vgp3)) / omega
let c_fbp_vgn = imag(i(vgn3)) / omega
let c_fbn_vgp = imag(i(vgp4)) / omega
let c_fbn_vgn = imag(i(vgn4)) / omega

* differential gain of each side, cross couplings included
let ratio_p = (c_plp_vgp - c_pln_vgp) / (c_fbp_vgp - c_fbn_vgp)
let ratio_n = (c_pln_vgn - c_plp_vgn) / (c_fbn_vgn - c_fbp_vgn)
let error_p = abs(ratio_p / 20 - 1) * 100
let error_n = abs(ratio_n / 20 - 1) * 100
let ratio_error_pct = max(error_p, error_n)
let mismatch_pct = abs(ratio_p / ratio_n - 1) * 100
let cin_p_pf = c_plp_vgp * 1e12
let cfb_p_pf = c_fbp_vgp * 1e12
echo "cin_p_pf = $&cin_p_pf"
echo "cfb_p_pf = $&cfb_p_pf"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_error_pct = $&ratio_error_pct"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
