Pindra power-up with the logic acting, then a request for a new calibration when request is 1
.include $ROOT/spice/pindra.spice

.param request = 1

* 200 ns supply ramp, bias current from vdd
vdd vdd 0 pwl(0 0 10n 0 210n {vdd})
ibias vdd ibias pwl(0 0 10n 0 210n 100u)

* 50 MHz clock, 200 ps edges
vclk ck 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk ck clk 50

* cal_req pulse of 100 ns from 8.9 us, 1 ns edges
vreq reqh 0 pwl(0 0 8.9u 0 8.901u {request*vdd} 9.0u {request*vdd} 9.001u 0)
rreq reqh cal_req 100

* 0 dB, no power-down
rg1 0 gain1 100
rg0 0 gain0 100
rpd 0 pd 100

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
.csparam request={request}

.control
set num_threads=1
set xtrtol=7
save loadp loadn ready xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 tune0 tune1 tune2 tune3 tune4 tune5

* The step is capped at 1 ns. The sources' edges are breakpoints of their own, and a 200 ps cap
* took 2.2 to 2.7 times as long for the same figures (cal and the power-down run at typical).
tran 200p 11.4u 5u 1n
let vload = v(loadp) - v(loadn)
let half = vsupply / 2

let ready_first = -1
meas tran ready_first when v(ready)=half rise=1
if ready_first lt 0
  echo "ready never rose"
  quit 1
end
if ready_first gt 8.85u
  echo "ready rose too late for the request"
  quit 1
end

* with a request, ready falls and rises again before the offset window
if request gt 0
  let ready_again = -1
  meas tran ready_again when v(ready)=half rise=2
  if ready_again lt 0
    echo "ready never rose again after the request"
    quit 1
  end
  if ready_again gt 11.15u
    echo "ready rose again too late for the offset window"
    quit 1
  end
  let recal_ready_us = (ready_again - 8.9u) * 1e6
  echo "recal_search_us = $&recal_ready_us"
end

meas tran settled avg vload from=11.2u to=11.4u
let recal_run_offset_mv = settled * 1000
echo "recal_run_offset_mv = $&recal_run_offset_mv"

let trim_code = 0
let tune_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran trim_level find v(xdut.t$bit) at=11.3u
  meas tran tune_level find v(tune$bit) at=11.3u
  if trim_level gt half
    let trim_code = trim_code + weight
  end
  if tune_level gt half
    let tune_code = tune_code + weight
  end
  let weight = weight * 2
end
echo "recal_run_trim_code = $&trim_code"
echo "recal_run_tune_code = $&tune_code"
.endc
.end
