Pindra searches at the lowest supply the supply-good level allows, then the offset at the final supply
.include $ROOT/spice/pindra.spice

* A board ramp that stalls at 1.40 V, above the detector's reset level and below its
* supply-good level, for longer than the power-up wait, then rises at 25 mV/us. The searches
* must wait for the level and run on the slow rise just above it.
vdd vdd 0 pwl(0 0 1u 1.40 7.5u 1.40 {7.5u + (vdd - 1.40)/25e3} {vdd})
ibias vdd ibias pwl(0 0 1u 100u)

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

.control
set num_threads=1
set xtrtol=7
save vdd loadp loadn ready xdut.cal xdut.supply_ok

* The step is capped at 1 ns, as in the other chip decks.
tran 200p 18.2u 5u 1n
let vload = v(loadp) - v(loadn)
let half = vsupply / 2

* supply-good level, and the supply as the offset search starts
let ok_at = -1
meas tran ok_at when v(xdut.supply_ok)=0.7 rise=1 from=1u
let cal_at = -1
meas tran cal_at when v(xdut.cal)=0.7 rise=1
if ok_at lt 0
  echo "supply_ok never rose"
  quit 1
end
meas tran start_level find v(vdd) at=ok_at
meas tran search_supply find v(vdd) at=cal_at
let start_level_v = start_level
let search_supply_v = search_supply
echo "search_start_level_v = $&start_level_v"
echo "search_supply_v = $&search_supply_v"

* how far above the level the offset search started; negative if it did not wait
let search_margin_mv = (search_supply - start_level) * 1000
echo "search_margin_mv = $&search_margin_mv"

* ready must rise once, before the offset window
let ready_at = -1
meas tran ready_at when v(ready)=half rise=1
if ready_at lt 0
  echo "ready never rose"
  quit 1
end
if ready_at gt 17.8u
  echo "ready rose too late for the offset window"
  quit 1
end
let low_supply_ready_us = ready_at * 1e6
echo "low_supply_ready_us = $&low_supply_ready_us"

* trimmed offset at the final supply, 0 dB, no input
meas tran trimmed avg vload from=17.9u to=18.2u
let low_supply_offset_mv = trimmed * 1000
echo "low_supply_offset_mv = $&low_supply_offset_mv"
.endc
.end
