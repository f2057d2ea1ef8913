Pindra gain change from 0 to 12 dB and back, DC input
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode, differential DC set below
vcm cm 0 0.9
vsp sp cm dc 0.05
vsn sn cm dc -0.05
rsp sp inp 50
rsn sn inn 50

* controls: trim at mid code, comparator idle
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

* sel lines switched by ideal 100 ps edges through 100 ohm, both at once: 0 dB, 12 dB from 100 ns,
* 0 dB again from 400 ns. In the chip each line has a buffer of the logic, which raises the
* heavily loaded sel0 more slowly than sel3 falls, so the change back to 0 dB is worse there.
vsel0 s0 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 400n 0 400.1n {vdd})
vsel3 s3 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0)
rs0 s0 sel0 100
rs1 0 sel1 100
rs2 0 sel2 100
rs3 s3 sel3 100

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
set wr_singlescale
set wr_vecnames
save loadp loadn

* level: 37.5 mV at the load at 0 dB, so that 12 dB reaches 150 mV, the peak of the hd3 tone
op
let drive = 0.05 * 0.0375 / (v(loadp) - v(loadn))
let minus = -drive
alter vsp dc = $&drive
alter vsn dc = $&minus

tran 25p 700n 0 25p
let vload = v(loadp) - v(loadn)
meas tran level avg vload from=80n to=100n
let level_mv = level * 1000
echo "level_mv = $&level_mv"
if abs(level - 0.0375) gt 0.001
  echo "the load carries $&level_mv mV at 0 dB, not 37.5 within 1"
  quit 1
end

linearize vload
wrdata gain_step.dat vload
.endc
.end
