Pindra series resistors: differential resistance at 20 MHz, follower ends held at the output common mode

* follower outputs at 0.55 V, the load pins driven by a differential test current
voutp outp 0 0.55
voutn outn 0 0.55
iload loadn loadp dc 0 ac 1

xdut outp outn loadp loadn 0 pindra_rser

.control
set num_threads=1
save loadp loadn
ac lin 1 20meg 20meg
let z = v(loadp) - v(loadn)
let zmag = mag(z)
let zdeg = 180 / pi * cph(z)
echo "rdiff_ohm = $&zmag"
echo "zphase_deg = $&zdeg"
.endc
.end
