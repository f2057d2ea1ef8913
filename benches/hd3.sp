Pindra third harmonic at 20 MHz, 300 mVppd at the load, 0 dB
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at the input common mode
* vicm is swept by make input-cm with --at; CI keeps 0.9 V
.param vicm = 0.9
vcm cm 0 {vicm}
* first guess for 300 mVppd at the load, set exactly below
vsp sp cm dc 0 sin(0 0.17 20e6)
vsn sn cm dc 0 sin(0 -0.17 20e6)
rsp sp inp 50
rsn sn inn 50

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
vsel0 s0 0 {vdd}
vsel1 s1 0 0
vsel2 s2 0 0
vsel3 s3 0 0
rs0 s0 sel0 100
rs1 s1 sel1 100
rs2 s2 sel2 100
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

* level: one run, then scale the source to 300 mVppd at the load
tran 25p 300n 200n
let vload = v(loadp) - v(loadn)
meas tran vpp pp vload from=250n to=300n
let amplitude = 0.17 * 0.3 / vpp
let minus = -amplitude
alter @vsp[sin] = [ 0 $&amplitude 20e6 ]
alter @vsn[sin] = [ 0 $&minus 20e6 ]

* four periods to settle, then four periods on a 25 ps grid
tran 25p 400n 200n
let vload = v(loadp) - v(loadn)

* the level judged must be the level asked for: a compressed first run would move it
meas tran level pp vload from=200n to=400n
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
