Pindra common-mode loop gain, Middlebrook injection in phase at both follower outputs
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

* the assembly of pindra_analog, opened between the followers and everything they drive
* Both the load-gate loop and the path through Rf and the tail are inside.
xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok
+ sump sumn sump sumn foutp foutn outp outn vdd 0 pindra_assembly

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100

* injection in phase: voltage in series, current into the joint
vinjp jp outp dc 0 ac 1
vinjn jn outn dc 0 ac 1
vyp foutp jp dc 0
vyn foutn jn dc 0
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn foutp foutn jp jn vinjp#branch vinjn#branch vyp#branch vyn#branch

ac dec 40 1e5 1e10
let vx = v(outp) + v(outn)
let vy = v(foutp) + v(foutn)
let tv = -vy/vx
let tv_re = real(tv)
let tv_im = imag(tv)

alter vinjp ac = 0
alter vinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 40 1e5 1e10
* ix flows from the joint into the network, iy from the follower into the joint
let ix = i(vinjp) + i(vinjn)
let iy = i(vyp) + i(vyn)
let ti = -iy/ix
let ti_re = real(ti)
let ti_im = imag(ti)
let tv_re = ac1.tv_re
let tv_im = ac1.tv_im
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
