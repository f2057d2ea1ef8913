Pindra differential loop gain at 0 dB with the load removed, Middlebrook injection at the pair's gates
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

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

* the assembly of pindra_analog, opened between the feedback network and the pair's gates
xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok
+ sumfp sumfn sumap suman outp outn outp outn vdd 0 pindra_assembly

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100

* injection in antiphase: voltage in series, current into the joint
vinjp jp sumap dc 0 ac 1
vinjn jn suman dc 0 ac -1
vyp sumfp jp dc 0
vyn sumfn jn dc 0
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0

* pins left open, without the 100 ohm or the 1 pF a side

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sumap suman sumfp sumfn jp jn vinjp#branch vinjn#branch vyp#branch vyn#branch

ac dec 40 1e5 1e10
let vx = v(sumap) - v(suman)
let vy = v(sumfp) - v(sumfn)
let tv = -vy/vx
let tv_re = real(tv)
let tv_im = imag(tv)

alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = -1
ac dec 40 1e5 1e10
* ix flows from the joint into the pair, iy from the network into the joint
let ix = i(vinjp) - i(vinjn)
let iy = i(vyp) - i(vyn)
let ti = -iy/ix
let ti_re = real(ti)
let ti_im = imag(ti)
let tv_re = ac1.tv_re
let tv_im = ac1.tv_im
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
