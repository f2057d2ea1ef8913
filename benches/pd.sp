Pindra power-up, power-down after calibration and tuning, and the wake that follows, with the logic acting
.include $ROOT/spice/pindra.spice

* 200 ns supply ramp, bias current from vdd
vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
ibias vdd ibias pwl(0 0 10n 0 210n 100u)

* 50 MHz clock, 200 ps edges
vclk ck 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk ck clk 50

* pd high from 8.9 us to 10.9 us, 1 ns edges
vpd pdh 0 pwl(0 0 8.9u 0 8.901u {vdd} 10.9u {vdd} 10.901u 0)
rpd pdh pd 100

* 0 dB, no request
rg1 0 gain1 100
rg0 0 gain0 100
rreq 0 cal_req 100

* source: 50 ohm a side at 0.9 V, no signal
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

xdut inp inn loadp loadn ibias clk gain0 gain1 pd cal_req ready tune0 tune1 tune2 tune3 tune4 tune5
+ vdd 0 pindra

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam vsupply={vdd}
.csparam woke=10.9e-6

.control
set num_threads=1
set xtrtol=7
save loadp loadn ready vdd#branch xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5
+ tune0 tune1 tune2 tune3 tune4 tune5 xdut.rst_n

* The step is capped at 1 ns. The sources' edges are breakpoints of their own, and a 200 ps cap
* took 2.2 to 2.7 times as long for the same figures (cal and the power-down run at typical).
tran 200p 12.15u 5u 1n
let vload = v(loadp) - v(loadn)
let half = vsupply / 2

* calibrated and tuned before pd rises
let ready_first = -1
meas tran ready_first when v(ready)=half rise=1
if ready_first lt 0
  echo "ready never rose"
  quit 1
end
if ready_first gt 8.8u
  echo "ready rose too late for the window before pd"
  quit 1
end
let first_ready_us = ready_first * 1e6
echo "pd_first_ready_us = $&first_ready_us"

* ready falls with pd and comes back after the wake
let ready_down = -1
meas tran ready_down when v(ready)=half fall=1
if ready_down lt 8.9u
  echo "ready fell before pd rose"
  quit 1
end
let ready_again = -1
meas tran ready_again when v(ready)=half rise=2
if ready_again lt 0
  echo "ready never rose after pd fell"
  quit 1
end
if ready_again gt 11.9u
  echo "ready rose too late for the offset window"
  quit 1
end
let pd_ready_us = (ready_again - woke) * 1e6
echo "pd_ready_us = $&pd_ready_us"

* the detector must not reset the logic across either edge
meas tran rst_low min v(xdut.rst_n) from=8.6u to=12.15u
let pd_rst_min_v = rst_low
echo "pd_rst_min_v = $&pd_rst_min_v"

* supply current over the second half of the power-down
meas tran down avg i(vdd) from=9.9u to=10.9u
let pd_supply_ua = -down * 1e6
echo "pd_supply_ua = $&pd_supply_ua"

* offset before pd and after the wake, 0 dB, no input
meas tran before avg vload from=8.7u to=8.9u
let pd_offset_before_mv = before * 1000
echo "pd_offset_before_mv = $&pd_offset_before_mv"
meas tran after avg vload from=11.95u to=12.15u
let pd_offset_mv = after * 1000
echo "pd_offset_mv = $&pd_offset_mv"

* trim and tune codes before pd and after the wake
let trim_before = 0
let trim_after = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level_before find v(xdut.$bit) at=8.8u
  meas tran level_after find v(xdut.$bit) at=12.05u
  if level_before gt half
    let trim_before = trim_before + weight
  end
  if level_after gt half
    let trim_after = trim_after + weight
  end
  let weight = weight * 2
end
let tune_before = 0
let tune_after = 0
let weight = 1
foreach bit tune0 tune1 tune2 tune3 tune4 tune5
  meas tran level_before find v($bit) at=8.8u
  meas tran level_after find v($bit) at=12.05u
  if level_before gt half
    let tune_before = tune_before + weight
  end
  if level_after gt half
    let tune_after = tune_after + weight
  end
  let weight = weight * 2
end
let pd_codes_changed = abs(trim_after - trim_before) + abs(tune_after - tune_before)
echo "pd_trim_code = $&trim_before"
echo "pd_tune_code = $&tune_before"
echo "pd_codes_changed = $&pd_codes_changed"
.endc
.end
