Pindra two tones at 19 and 21 MHz, 300 mVppd composite at the load, 0 and 12 dB
.include $ROOT/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* source: 50 ohm a side at 0.9 V common mode, two tones in cosine phase so that their
* peaks meet every 500 ns; amplitude set for each setting below
vcm cm 0 0.9
vsp1 sp mp sin(0 0.05 19e6 0 0 90)
vsp2 mp cm sin(0 0.05 21e6 0 0 90)
vsn1 sn mn sin(0 -0.05 19e6 0 0 90)
vsn2 mn cm sin(0 -0.05 21e6 0 0 90)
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

foreach gain 0 12
  alter vsel0 dc = 0
  alter vsel3 dc = 0
  if $gain = 0
    alter vsel0 dc = $&vsupply
  end
  if $gain = 12
    alter vsel3 dc = $&vsupply
  end

  * level: one run from the 0 dB drive less the nominal gain, over the tones' peak at
  * 500 ns, then scaled to 300 mVppd composite
  let guess = 0.085 / 10^($gain / 20)
  let minus = -guess
  alter @vsp1[sin] = [ 0 $&guess 19e6 0 0 90 ]
  alter @vsp2[sin] = [ 0 $&guess 21e6 0 0 90 ]
  alter @vsn1[sin] = [ 0 $&minus 19e6 0 0 90 ]
  alter @vsn2[sin] = [ 0 $&minus 21e6 0 0 90 ]
  tran 25p 700n 200n
  let vload = v(loadp) - v(loadn)
  meas tran vpp pp vload from=250n to=700n
  let amplitude = guess * 0.3 / vpp
  let minus = -amplitude
  alter @vsp1[sin] = [ 0 $&amplitude 19e6 0 0 90 ]
  alter @vsp2[sin] = [ 0 $&amplitude 21e6 0 0 90 ]
  alter @vsn1[sin] = [ 0 $&minus 19e6 0 0 90 ]
  alter @vsn2[sin] = [ 0 $&minus 21e6 0 0 90 ]

  * 200 ns to settle, then 1 us, a whole period of the 1 MHz spacing, on a 25 ps grid
  tran 25p 1200n 200n
  let vload = v(loadp) - v(loadn)

  meas tran level pp vload from=200n to=1200n
  let level_mvppd = level * 1000
  echo "level_{$gain}_mvppd = $&level_mvppd"
  if abs(level - 0.3) gt 0.01
    echo "the load carries $&level_mvppd mVppd at $gain dB, not 300 within 10"
    quit 1
  end

  linearize vload
  wrdata imd3_{$gain}.dat vload
end
.endc
.end
