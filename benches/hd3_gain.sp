Pindra third harmonic at 20 MHz, 300 mVppd at the load, 4, 8 and 12 dB
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode, amplitude set for each setting below
vcm cm 0 0.9
vsp sp cm dc 0 sin(0 0.1 20e6)
vsn sn cm dc 0 sin(0 -0.1 20e6)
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
vsel0 s0 0 0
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

.csparam vsupply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save loadp loadn

foreach gain 4 8 12
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  if $gain = 4
    alter vsel1 dc = $&vsupply
  end
  if $gain = 8
    alter vsel2 dc = $&vsupply
  end
  if $gain = 12
    alter vsel3 dc = $&vsupply
  end

  * level: one run from the 0 dB drive less the nominal gain, then scaled to 300 mVppd
  let guess = 0.17 / 10^($gain / 20)
  let minus = -guess
  alter @vsp[sin] = [ 0 $&guess 20e6 ]
  alter @vsn[sin] = [ 0 $&minus 20e6 ]
  tran 25p 300n 200n
  let vload = v(loadp) - v(loadn)
  meas tran vpp pp vload from=250n to=300n
  let amplitude = guess * 0.3 / vpp
  let minus = -amplitude
  alter @vsp[sin] = [ 0 $&amplitude 20e6 ]
  alter @vsn[sin] = [ 0 $&minus 20e6 ]

  * four periods to settle, then four periods on a 25 ps grid
  tran 25p 400n 200n
  let vload = v(loadp) - v(loadn)

  * the level judged must be the level asked for: a compressed first run would move it
  meas tran level pp vload from=200n to=400n
  let level_mvppd = level * 1000
  echo "level_{$gain}_mvppd = $&level_mvppd"
  if abs(level - 0.3) gt 0.01
    echo "the load carries $&level_mvppd mVppd at $gain dB, not 300 within 10"
    quit 1
  end

  linearize vload
  wrdata hd3_{$gain}.dat vload
end
.endc
.end
