Pindra open-loop differential gain of pindra_amp at 20 MHz, 0 dB, voltage injection at the pair's gates
.include $ROOT/spice/pindra_bias.spice
.include $ROOT/spice/pindra_fbnet.spice
.include $ROOT/spice/pindra_cmfb.spice
.include $ROOT/spice/pindra_trim.spice
.include $ROOT/spice/pindra_comp.spice
.include $ROOT/spice/pindra_por.spice
.include $ROOT/spice/pindra_rser.spice
.include $ROOT/spice/pindra_pd.spice
.include $ROOT/spice/pindra_tune.spice
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode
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

* the assembly, opened between the feedback network and the pair's gates
xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok
+ sumfp sumfn sumap suman outp outn outp outn vdd 0 pindra_assembly

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100

* injection in antiphase, in series at the pair's gates
vinjp jp sumap dc 0 ac 1
vinjn jn suman dc 0 ac -1
vyp sumfp jp dc 0
vyn sumfn jn dc 0

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
save sumap suman outp outn
ac lin 1 20e6 20e6
let a20 = (v(outp) - v(outn)) / (v(sumap) - v(suman))
let a20_db = db(a20)
let a20_deg = 180 / pi * cph(a20)
echo "a20_db = $&a20_db"
echo "a20_deg = $&a20_deg"
.endc
.end
