pindra_comp input offset over mismatch samples

.param vcm=0.55

* Mismatch is switched on here so that signoff refuses the bench without samples,
* where all 20 copies would be the same. The kit's own setting follows and wins.
.param mc_mm_switch=1
.csparam vdd={vdd}

* supply and clock
vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 10n 200p 200p {10n-200p} 20n)
ven en 0 {vdd}

* Each evaluation sees a 0.25 mV larger input than the one before.
vcm cm 0 {vcm}
vdiff dp 0 pwl(0 -10m 20n -10m 1620n 10m)
eplus inp cm dp 0 0.5
eminus inn cm dp 0 -0.5

* every copy draws its own mismatch
x1 inp inn clk en q1 vdd 0 pindra_comp
cq1 q1 0 5f
x2 inp inn clk en q2 vdd 0 pindra_comp
cq2 q2 0 5f
x3 inp inn clk en q3 vdd 0 pindra_comp
cq3 q3 0 5f
x4 inp inn clk en q4 vdd 0 pindra_comp
cq4 q4 0 5f
x5 inp inn clk en q5 vdd 0 pindra_comp
cq5 q5 0 5f
x6 inp inn clk en q6 vdd 0 pindra_comp
cq6 q6 0 5f
x7 inp inn clk en q7 vdd 0 pindra_comp
cq7 q7 0 5f
x8 inp inn clk en q8 vdd 0 pindra_comp
cq8 q8 0 5f
x9 inp inn clk en q9 vdd 0 pindra_comp
cq9 q9 0 5f
x10 inp inn clk en q10 vdd 0 pindra_comp
cq10 q10 0 5f
x11 inp inn clk en q11 vdd 0 pindra_comp
cq11 q11 0 5f
x12 inp inn clk en q12 vdd 0 pindra_comp
cq12 q12 0 5f
x13 inp inn clk en q13 vdd 0 pindra_comp
cq13 q13 0 5f
x14 inp inn clk en q14 vdd 0 pindra_comp
cq14 q14 0 5f
x15 inp inn clk en q15 vdd 0 pindra_comp
cq15 q15 0 5f
x16 inp inn clk en q16 vdd 0 pindra_comp
cq16 q16 0 5f
x17 inp inn clk en q17 vdd 0 pindra_comp
cq17 q17 0 5f
x18 inp inn clk en q18 vdd 0 pindra_comp
cq18 q18 0 5f
x19 inp inn clk en q19 vdd 0 pindra_comp
cq19 q19 0 5f
x20 inp inn clk en q20 vdd 0 pindra_comp
cq20 q20 0 5f

.control
set num_threads=1
save clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
tran 100p 1640n
let vhalf = vdd/2
let count = 0
let sum = 0
let sumsq = 0
let worst = 0
let failed = 0

* offset is the input midway between the last 0 and the first 1
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let tq = -1
  meas tran tq when v(q$i)=vhalf rise=last
  if tq > 30n
    let k = floor((tq - 10.1n)/20n)
    let vos = (-10m + 20m*(10.1n + k*20n - 20n)/1600n - 0.125m)*1e3
    let count = count + 1
    let sum = sum + vos
    let sumsq = sumsq + vos*vos
    if abs(vos) > worst
      let worst = abs(vos)
    end
  else
    let failed = failed + 1
  end
end

let mean = sum/count
let sigma = sqrt((sumsq - count*mean*mean)/(count - 1))
let three_sigma = 3*sigma
echo "vos_samples = $&count"
echo "vos_failed = $&failed"
echo "vos_mean_mv = $&mean"
echo "vos_sigma_mv = $&sigma"
echo "vos_3sigma_mv = $&three_sigma"
echo "vos_worst_mv = $&worst"
.endc
.end
