Pindra offset at the load with the trim code held, no logic, 0 dB
.include $ROOT/spice/pindra_analog.spice

.param code = 32

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V, no signal
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

* trim code, one bit a pin through 100 ohm
vt0 h0 0 {vdd*(code - 2*floor(code/2))}
vt1 h1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 h2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 h3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 h4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 h5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rt0 h0 t0 100
rt1 h1 t1 100
rt2 h2 t2 100
rt3 h3 t3 100
rt4 h4 t4 100
rt5 h5 t5 100

* calibration off, comparator idle, 0 dB tap
vhi hi 0 {vdd}
rcal 0 cal 100
ren 0 cmp_en 100
rclk hi clk 100
rs0 hi sel0 100
rs1 0 sel1 100
rs2 0 sel2 100
rs3 0 sel3 100

xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok vdd 0 pindra_analog

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
op
let recal_held_offset_mv = (v(loadp) - v(loadn)) * 1000
echo "recal_held_offset_mv = $&recal_held_offset_mv"
.endc
.end
