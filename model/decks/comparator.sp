Pindra comparator offset over mismatched copies, fixed seed
* The deck switches mismatch on by itself, because the model bench runs once a corner with
* the kit's switch off. ngspice keeps the first seed option it reads, so ours comes first.
.option seed=11
.include @HEADER@
.include @NETLIST@
.param mc_mm_switch=1
.csparam vdd={vdd}

vsup vdd 0 {vdd}
vclk clk 0 pulse({vdd} 0 10n 200p 200p {10n-200p} 20n)
ven en 0 {vdd}

* Each evaluation sees a 0.4 mV larger input than the one before.
vcm cm 0 0.55
vdiff dp 0 pwl(0 -12m 20n -12m 1220n 12m)
eplus inp cm dp 0 0.5
eminus inn cm dp 0 -0.5

* copies, each with its own mismatch draw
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

.control
set num_threads=1
save clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12
tran 100p 1240n
let vhalf = vdd/2
foreach i 1 2 3 4 5 6 7 8 9 10 11 12
  let tq = -1
  meas tran tq when v(q$i)=vhalf rise=last
  if tq > 30n
    let n = floor((tq - 10.1n)/20n)
    let vos = -12m + 24m*(10.1n + n*20n - 20n)/1200n - 0.2m
    echo "comparator_offset = $&vos"
  else
    echo "comparator_stuck = $i"
  end
end
.endc
.end
