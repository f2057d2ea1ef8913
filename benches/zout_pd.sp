Pindra differential output impedance at the load pins while powered down
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* input terminated in its source: 50 ohm a side at 0.9 V
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

* controls: trim at mid code, comparator idle, 0 dB tap
vhi hi 0 {vdd}
rt5 hi t5 100
rt4 0 t4 100
rt3 0 t3 100
rt2 0 t2 100
rt1 0 t1 100
rt0 0 t0 100
rcal 0 cal 100
ren 0 cmp_en 100
rclk hi clk 100
rs0 hi sel0 100
rs1 0 sel1 100
rs2 0 sel2 100
rs3 0 sel3 100

xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok vdd 0 pindra_analog

* powered down with the bias leg masked, as the logic holds them, the tuning replica idle
rpd hi pd 100
rmask hi bias_mask 100
rtoff 0 toff 100

* The load is left off and a floating 1 A test current flows into loadp and out of loadn,
* so v(loadp) - v(loadn) reads Zdiff in ohms and no common mode is excited.
iport loadn loadp dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 20e6 20e6
let zout_pd_ohm = mag(v(loadp) - v(loadn))
echo "zout_pd_ohm = $&zout_pd_ohm"
.endc
.end
