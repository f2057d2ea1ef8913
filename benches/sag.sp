Pindra through a supply sag below the supply-good level and above the reset level
.include $ROOT/spice/pindra.spice

* 200 ns ramp, calibration and tuning, then 200 ns down to 1.45 V from 8.8 us, 2 us there and
* 200 ns back up, so the supply has returned at 11.2 us
vdd vdd 0 pwl(0 0 10n 0 210n {vdd} 8.8u {vdd} 9.0u 1.45 11.0u 1.45 11.2u {vdd})
ibias vdd ibias pwl(0 0 10n 0 210n 100u)

* 50 MHz clock, 200 ps edges, evaluation while low
vclk ck 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk ck clk 50

* gain pins at 0 dB
rg1 0 gain1 100
rg0 0 gain0 100

* source: 50 ohm a side at 0.9 V, no signal
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50

xdut inp inn loadp loadn ibias clk gain0 gain1 pd cal_req ready tune0 tune1 tune2 tune3 tune4 tune5
+ vdd 0 pindra

* no power-down, no request
rpd 0 pd 100
rreq 0 cal_req 100

rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam vsupply={vdd}
.csparam returned=11.2e-6

.control
set num_threads=1
set xtrtol=7
save vdd loadp loadn ready xdut.rst_n xdut.supply_ok xdut.cal

* The step is capped at 1 ns, as in the other chip decks.
tran 200p 14.6u 5u 1n
let vload = v(loadp) - v(loadn)
let half = vsupply / 2

* ready before the sag, low in it, and high again after the searches have run again
let ready_first = -1
meas tran ready_first when v(ready)=half rise=1
if ready_first lt 0
  echo "ready never rose"
  quit 1
end
if ready_first gt 8.7u
  echo "ready rose too late for the window before the sag"
  quit 1
end
meas tran before avg vload from=8.6u to=8.8u
let sag_offset_before_mv = before * 1000
echo "sag_offset_before_mv = $&sag_offset_before_mv"

* The detector must keep the logic out of reset, so rst_n must stay high through the sag.
meas tran rst_low min v(xdut.rst_n) from=8.8u to=11.2u
let sag_reset_fell = 0
if rst_low lt half
  let sag_reset_fell = 1
end
echo "sag_reset_fell = $&sag_reset_fell"

let ready_fell = -1
meas tran ready_fell when v(ready)=half fall=1
if ready_fell lt 8.8u
  echo "ready did not fall in the sag"
  quit 1
end
meas tran sag_supply_ready_fell find v(vdd) at=ready_fell
echo "sag_supply_ready_fell_v = $&sag_supply_ready_fell"

let ready_again = -1
meas tran ready_again when v(ready)=half rise=2
if ready_again lt 0
  echo "ready never rose again after the sag"
  quit 1
end
if ready_again gt 14.3u
  echo "ready rose again too late for the offset window"
  quit 1
end
let sag_ready_us = (ready_again - returned) * 1e6
echo "sag_ready_us = $&sag_ready_us"

* the offset search ran again after the supply returned
meas tran cal_again when v(xdut.cal)=half rise=2
meas tran sag_search_supply find v(vdd) at=cal_again
echo "sag_search_supply_v = $&sag_search_supply"

meas tran after avg vload from=14.3u to=14.6u
let sag_offset_mv = after * 1000
echo "sag_offset_mv = $&sag_offset_mv"
.endc
.end
