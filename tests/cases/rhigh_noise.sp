rhigh thermal noise against 4kTR
.lib cornerRES.lib res_typ
.temp 27
* one resistor for its value, one open-circuited for its noise
vdc dc 0 dc 1
xrdc dc 0 0 rhigh w=0.5u l=308u
vin in 0 dc 0 ac 1
xr in out 0 rhigh w=0.5u l=308u
rload out 0 1e15 noisy=0
.control
op
let r = 1 / abs(i(vdc))
echo "resistance = $&r"
noise v(out) vin lin 11 1k 2k
setplot noise1
let density = mean(onoise_spectrum)
echo "density = $&density"
.endc
.end
