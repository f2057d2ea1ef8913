Pindra start-up from a 10 us supply ramp with the logic acting
.include $ROOT/spice/pindra.spice

* 10 us supply ramp, the slowest supported
vdd vdd 0 pwl(0 0 10n 0 10.01u {vdd})
vbias vb 0 1.8
ibias vb ibias 100u

vclk ck 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk ck clk 50

* gain pins at 0 dB
rg1 0 gain1 100
rg0 0 gain0 100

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
save loadp loadn ready

* The step is capped at 1 ns. The sources' edges are breakpoints of their own, and a 200 ps cap
* took 2.2 to 2.7 times as long for the same figures (cal and the power-down run at typical).
tran 200p 18.5u 5u 1n
let half = vsupply / 2
meas tran ready_at_end find v(ready) at=18.4u
if ready_at_end lt half
  echo "calibration did not finish within the run"
  quit 1
end

* settled level of the output common mode and the trimmed offset after the slow ramp
let vocm = (v(loadp) + v(loadn)) / 2
let vload = v(loadp) - v(loadn)
meas tran final avg vocm from=18u to=18.4u
meas tran ramp_offset avg vload from=18u to=18.4u
let vocm_mv = final * 1000
let ramp_offset_mv = ramp_offset * 1000
echo "vocm_mv = $&vocm_mv"
echo "ramp_offset_mv = $&ramp_offset_mv"

* settling: last time after the ramp that the common mode is 10 mV away from its final level
let error = abs(vocm - final)
meas tran last_out when error=0.01 cross=last
let settle_ns = (last_out - 10.01u) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
echo "settle_ns = $&settle_ns"
.endc
.end
