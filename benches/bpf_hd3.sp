Pindra bandpass section third harmonic of a 20 MHz tone, 300 mVppd at the load, at one tune code
.include $ROOT/spice/pindra_bpf.spice

.param code = 32

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode
* first guess for 300 mVppd at the load, set exactly below
vcm cm 0 0.9
vsp sp cm dc 0 sin(0 0.15 20e6)
vsn sn cm dc 0 sin(0 -0.15 20e6)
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
save loadp loadn

* level: one run, then scale the source to 300 mVppd at the load
* Q = 2 at 20 MHz settles with a 32 ns time constant; 350 ns is eleven of them.
tran 25p 400n 300n
let vload = v(loadp) - v(loadn)
meas tran vpp pp vload from=350n to=400n
let amplitude = 0.15 * 0.3 / vpp
let minus = -amplitude
alter @vsp[sin] = [ 0 $&amplitude 20e6 ]
alter @vsn[sin] = [ 0 $&minus 20e6 ]

* eight periods to settle, then four periods on a 25 ps grid
tran 25p 600n 400n
let vload = v(loadp) - v(loadn)

* the level judged must be the level asked for: a compressed first run would move it
meas tran level pp vload from=400n to=600n
let level_mvppd = level * 1000
echo "level_mvppd = $&level_mvppd"
if abs(level - 0.3) gt 0.01
  echo "the load carries $&level_mvppd mVppd, not 300 within 10"
  quit 1
end

linearize vload
wrdata hd3.dat vload
.endc
.end
