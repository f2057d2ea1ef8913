Pindra power-up calibration by the logic, then a 20 MHz tone at 0 dB
.include $ROOT/spice/pindra.spice

* 200 ns supply ramp; the bias current is drawn from vdd and comes up with it, so the
* power figures hold the 100 uA reference as well
vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
ibias vdd ibias pwl(0 0 10n 0 210n 100u)

* 50 MHz clock, 200 ps edges, evaluation while low
vclk ck 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk ck clk 50

* gain pins at 12 dB through power-up, 0 dB once calibrated, then 4 and 8 dB for power
vg1 g1 0 pwl(0 {vdd} 9.0u {vdd} 9.0002u 0 10.3u 0 10.3002u {vdd})
vg0 g0 0 pwl(0 {vdd} 9.0u {vdd} 9.0002u 0 10.0u 0 10.0002u {vdd} 10.3u {vdd} 10.3002u 0)
rg1 g1 gain1 100
rg0 g0 gain0 100

* source: 50 ohm a side at the input common mode, quiet through calibration, tone from 9.6 us
* vicm is swept by make input-cm with --at; CI keeps 0.9 V
.param vicm = 0.9
vcm cm 0 {vicm}
vsp sp cm sin(0 0.05 20e6 9.6u)
vsn sn cm sin(0 -0.05 20e6 9.6u)
rsp sp inp 50
rsn sn inn 50

xdut inp inn loadp loadn ibias clk gain0 gain1 pd cal_req ready tune0 tune1 tune2 tune3 tune4 tune5
+ vdd 0 pindra

* no power-down, no request
rpd 0 pd 100
rreq 0 cal_req 100

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam vsupply={vdd}

* trtol goes back to SPICE's 7, where XSPICE would lower it to 1 for the logic's bridges.

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save loadp loadn inp inn ready vdd#branch xdut.cal xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5

* The step is capped at 1 ns. The sources' edges are breakpoints of their own, and a 200 ps cap
* took 2.2 to 2.7 times as long for the same figures (cal and the power-down run at typical).
tran 200p 10.55u 3u 1n
let vload = v(loadp) - v(loadn)
let vin = v(inp) - v(inn)
let half = vsupply / 2

* ready must rise before the first power window opens at 8.75 us
let ready_at = -1
meas tran ready_at when v(ready)=half rise=1
if ready_at lt 0
  echo "ready never rose"
  quit 1
end
if ready_at gt 8.75u
  echo "ready rose after the first power window opened"
  quit 1
end
let ready_us = ready_at * 1e6
echo "ready_us = $&ready_us"

* untrimmed offset in the power-up wait: mid code, 0 dB
meas tran untrimmed avg vload from=3.6u to=4.0u
let offset_untrimmed_mv = untrimmed * 1000
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"

* trimmed offset, calibrated, 0 dB, no input
meas tran trimmed avg vload from=9.2u to=9.6u
let offset_mv = trimmed * 1000
echo "offset_mv = $&offset_mv"

* supply power after calibration at 12, 0, 4 and 8 dB
* The tail current follows the setting, so every setting is printed and the row takes the
* worst. 12 dB is read before the pins move, 4 and 8 dB over whole periods of the tone.
meas tran supply12 avg i(vdd) from=8.75u to=8.95u
meas tran supply0 avg i(vdd) from=9.2u to=9.6u
meas tran supply4 avg i(vdd) from=10.15u to=10.25u
meas tran supply8 avg i(vdd) from=10.45u to=10.55u
foreach setting 12 0 4 8
  let power_mw = -supply$setting * vsupply * 1000
  echo "power_mw = $&power_mw"
end

* final code from the trim nets
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level find v(xdut.$bit) at=9.4u
  if level gt half
    let code = code + weight
  end
  let weight = weight * 2
end
let code_margin = code
if 63 - code lt code_margin
  let code_margin = 63 - code
end
echo "code = $&code"
echo "code_margin = $&code_margin"

* calibration transient for the datasheet
wrdata caltran.dat vload v(ready) v(xdut.cal) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)

* tone record for the gain: four periods from 9.8 us
linearize vload vin
wrdata tone.dat vin vload
.endc
.end
