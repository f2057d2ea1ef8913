pindra_comp decisions at 1 mV of input, the sign changing every 50 MHz clock
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.55 vid=1m
.csparam vdd={vdd}
.csparam vid={vid}

vsup vdd 0 {vdd}

* clock and enable as the logic's buffers give them
vck ck 0 pulse({vdd} 0 10n 200p 200p 9.8n 20n)
rck ck clk 50
* enable falls after twelve decisions, so the last 80 ns give the idle current
vena ena 0 pwl(0 {vdd} 245n {vdd} 245.2n 0)
ren ena en 100

* inputs from the follower outputs, about 25 ohm each
* The sign flips as each reset phase starts: positive for the evaluations from 10 ns, 50 ns and so on.
vsp sp 0 pulse({vcm+vid/2} {vcm-vid/2} 20n 100p 100p {20n-100p} 40n)
vsn sn 0 pulse({vcm-vid/2} {vcm+vid/2} 20n 100p 100p {20n-100p} 40n)
rsp sp inp 25
rsn sn inn 25

xdut inp inn clk en q vdd 0 pindra_comp

* the logic's input
xload q 0 0 vdd vdd qbuf sky130_fd_sc_hd__buf_2
cload qbuf 0 2f

.control
set num_threads=1
save q inp inn i(vsup)
tran 10p 345n
let vhalf = vdd/2
let wrong = 0
let tdec_rise = 0
let tdec_fall = 0

* Evaluation k starts at the falling edge 10.1 ns + k 20 ns and q is sampled at the next
* rising edge. A positive input must give q high. Evaluation 0 starts from the latch's
* power-up state, so it is judged but not timed. An evaluation in which q does not cross
* is timed as the whole low phase, 10 ns.
let k = 0
while k < 12
  let tstart = 10.1n + k*20n
  let tsample = tstart + 10n
  meas tran qs find v(q) at=$&tsample
  let positive = (k % 2) eq 0
  if positive
    if qs lt vhalf
      let wrong = wrong + 1
    end
  else
    if qs gt vhalf
      let wrong = wrong + 1
    end
  end
  if k gt 0
    let tq = -1
    meas tran tq when v(q)=vhalf cross=1 from=$&tstart to=$&tsample
    let t = 10
    if tq gt 0
      let t = (tq - tstart)*1e9
    end
    if positive
      if t gt tdec_rise
        let tdec_rise = t
      end
    else
      if t gt tdec_fall
        let tdec_fall = t
      end
    end
  end
  let k = k + 1
end

let tdec = tdec_rise
if tdec_fall gt tdec
  let tdec = tdec_fall
end

meas tran iact avg i(vsup) from=30.1n to=230.1n
meas tran iidle avg i(vsup) from=265n to=345n
let iact_ua = -iact*1e6
let iidle_na = -iidle*1e9

echo "tdec_rise_ns = $&tdec_rise"
echo "tdec_fall_ns = $&tdec_fall"
echo "tdec_ns = $&tdec"
echo "wrong_decisions = $&wrong"
echo "iact_ua = $&iact_ua"
echo "iidle_na = $&iidle_na"
.endc
.end
