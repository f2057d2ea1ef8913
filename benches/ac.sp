Pindra closed-loop AC response at the four gain settings
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at the input common mode
* vicm is swept by make input-cm with --at; CI keeps 0.9 V
.param vicm = 0.9
vcm cm 0 {vicm}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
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

* matched load
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn loadp loadn

* input and output common modes at 0 dB
op
let vicm_mv = (v(inp) + v(inn)) / 2 * 1000
let vocm_ac_mv = (v(loadp) + v(loadn)) / 2 * 1000
echo "vicm_mv = $&vicm_mv"
echo "vocm_ac_mv = $&vocm_ac_mv"

* The loop counter must sit in the const plot: one made in the op plot is lost to each new ac plot.
setplot const

* one AC run a tap, with its figures kept in shell variables
let k = 0
while k < 4
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  if k = 0
    alter vsel0 dc = $&vsupply
  end
  if k = 1
    alter vsel1 dc = $&vsupply
  end
  if k = 2
    alter vsel2 dc = $&vsupply
  end
  if k = 3
    alter vsel3 dc = $&vsupply
  end
  ac dec 50 1e5 3e9
  let gdb = db((v(loadp)-v(loadn))/(v(inp)-v(inn)))
  meas ac g20 find gdb at=20e6
  let glow = gdb[0] - 3
  meas ac fbw when gdb=glow fall=1
  let fbw_mhz = fbw/1e6
  set kk = "$&k"
  wrdata ac{$kk}.dat gdb
  set gain$kk = "$&g20"
  set bw$kk = "$&fbw_mhz"
  let k = k + 1
end

echo "bw_mhz = $bw0"
echo "bw4_mhz = $bw1"
echo "bw8_mhz = $bw2"
echo "bw12_mhz = $bw3"
echo "gain0_db = $gain0"
echo "gain12_db = $gain3"
let step = $gain1 - $gain0
echo "step_db = $&step"
let step = $gain2 - $gain1
echo "step_db = $&step"
let step = $gain3 - $gain2
echo "step_db = $&step"
.endc
.end
