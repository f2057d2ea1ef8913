pindra_comp decision time for a 1 mV input, 50 MHz clock

.param vcm=0.55 vid=1m
.csparam vdd={vdd}

* supply, clock and enable
vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 10n 200p 200p {10n-200p} 20n)
ven en 0 pwl(0 {vdd} 120n {vdd} 120.2n 0)

* input sign flips at every clock rising edge
vcm cm 0 {vcm}
vdiff dp 0 pulse({vid/2} {-vid/2} 20n 100p 100p {20n-100p} 40n)
eplus inp cm dp 0 1
eminus inn cm dp 0 -1

xdut inp inn clk en q vdd 0 pindra_comp
cq q 0 5f

.control
set num_threads=1
tran 20p 505n
let vhalf = vdd/2

* q rises in the evaluation from 50 ns and falls in the one from 70 ns
meas tran trise when v(q)=vhalf rise=1 from=50n to=60n
meas tran tfall when v(q)=vhalf fall=1 from=70n to=80n
meas tran qhigh min v(q) from=58n to=70n
meas tran qlow max v(q) from=78n to=90n
meas tran iact avg i(vsup) from=40n to=120n
meas tran iidle avg i(vsup) from=445n to=505n

let tdec_rise = (trise - 50.1n)*1e9
let tdec_fall = (tfall - 70.1n)*1e9
let tdec = tdec_rise
if tdec_fall > tdec
  let tdec = tdec_fall
end
let iact_ua = -iact*1e6
let iidle_na = -iidle*1e9
echo "tdec_rise_ns = $&tdec_rise"
echo "tdec_fall_ns = $&tdec_fall"
echo "tdec_ns = $&tdec"
echo "q_high_v = $&qhigh"
echo "q_low_v = $&qlow"
echo "iact_ua = $&iact_ua"
echo "iidle_na = $&iidle_na"
.endc
.end
