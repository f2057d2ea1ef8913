Pindra recovery from a 2 us supply dip to 1.0 V after calibration
.include $ROOT/spice/pindra.spice

* 200 ns ramp up, calibration and tuning, then the dip: 200 ns down to 1.0 V from 8.75 us, 2 us
* there, 200 ns back up, so the supply has returned at 11.15 us
vdd vdd 0 pwl(0 0 10n 0 210n {vdd} 8.75u {vdd} 8.95u 1.0 10.95u 1.0 11.15u {vdd})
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
.csparam returned=11.15e-6

* trtol goes back to SPICE's 7, where XSPICE would lower it to 1 for the logic's bridges.

.control
set num_threads=1
set xtrtol=7
save loadp loadn ready xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5

* The step is capped at 1 ns. The sources' edges are breakpoints of their own, and a 200 ps cap
* took 2.2 to 2.7 times as long for the same figures (cal and the power-down run at typical).
tran 200p 19.75u 5u 1n
let vload = v(loadp) - v(loadn)
let half = vsupply / 2

* first calibration, done before the dip starts
let ready_first = -1
meas tran ready_first when v(ready)=half rise=1
if ready_first lt 0
  echo "ready never rose"
  quit 1
end
if ready_first gt 8.6u
  echo "ready rose too late for the window before the dip"
  quit 1
end

* The detector must pull ready down in the dip. A ready that stays high at 1.0 V still
* reads above half the nominal supply, so a missing reset shows up as no second rise.
let ready_again = -1
meas tran ready_again when v(ready)=half rise=2
if ready_again lt 0
  echo "ready never rose again after the dip"
  quit 1
end
if ready_again gt 19.55u
  echo "ready rose again too late for the offset window"
  quit 1
end
let dip_ready_us = (ready_again - returned) * 1e6
echo "dip_ready_us = $&dip_ready_us"

* offset and code before the dip, for comparison
meas tran before avg vload from=8.65u to=8.75u
let offset_before_dip_mv = before * 1000
echo "offset_before_dip_mv = $&offset_before_dip_mv"

* trimmed offset after the second calibration, 0 dB, no input
meas tran after avg vload from=19.6u to=19.75u
let dip_offset_mv = after * 1000
echo "dip_offset_mv = $&dip_offset_mv"

* trim codes from the trim nets, before the dip and at the end
let code_before_dip = 0
let dip_code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5
  meas tran level_before find v(xdut.$bit) at=8.7u
  meas tran level_after find v(xdut.$bit) at=19.65u
  if level_before gt half
    let code_before_dip = code_before_dip + weight
  end
  if level_after gt half
    let dip_code = dip_code + weight
  end
  let weight = weight * 2
end
echo "code_before_dip = $&code_before_dip"
echo "dip_code = $&dip_code"
.endc
.end
