RC step with a known answer for the raw-file reader
* 1 kohm and 1 nF: v(out) = 1 - exp(-t / 1 us) after the step at 0
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n ic=0
.control
set filetype=binary
tran 10n 5u 0 10n uic
write rc_binary.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
.endc
.end
