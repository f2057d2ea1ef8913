Pindra bandpass section AC response at one tune code
.include $ROOT/spice/pindra_bpf.spice

.param code = 32

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

* tune code, one bit a pin through 100 ohm
vt0 h0 0 {vdd*(code - 2*floor(code/2))}
vt1 h1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 h2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 h3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 h4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 h5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rt0 h0 tune0 100
rt1 h1 tune1 100
rt2 h2 tune2 100
rt3 h3 tune3 100
rt4 h4 tune4 100
rt5 h5 tune5 100

xdut inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5 vdd 0 pindra_bpf

* matched load
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn loadp loadn xdut.outap xdut.outan xdut.outbp xdut.outbn xdut.sumap xdut.suman xdut.sumbp xdut.sumbn

* summing-node and output common modes
op
let vsuma = (v(xdut.sumap) + v(xdut.suman))/2
let vsumb = (v(xdut.sumbp) + v(xdut.sumbn))/2
let vouta = (v(xdut.outap) + v(xdut.outan))/2
let voutb = (v(xdut.outbp) + v(xdut.outbn))/2
echo "bpf_suma_cm_v = $&vsuma"
echo "bpf_sumb_cm_v = $&vsumb"
echo "bpf_outa_cm_v = $&vouta"
echo "bpf_outb_cm_v = $&voutb"

ac dec 500 1e6 1e9
let vin = v(inp) - v(inn)
let hout_re = real((v(xdut.outap) - v(xdut.outan))/vin)
let hout_im = imag((v(xdut.outap) - v(xdut.outan))/vin)
let hload_re = real((v(loadp) - v(loadn))/vin)
let hload_im = imag((v(loadp) - v(loadn))/vin)
wrdata bpf.dat hout_re hout_im hload_re hload_im
.endc
.end
