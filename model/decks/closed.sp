Pindra closed-loop gain at one frequency at the four settings, trim at mid code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pindra_analog.spice

vdd vdd 0 {vdd}
ibias vdd ibias 100u

* controls: trim at mid code, comparator idle, 0 dB tap
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vcal cal 0 0
ven cmp_en 0 0
vclk clk 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* source: 50 ohm a side at 0.9 V common mode
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

xdut inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok vdd 0 pindra_analog

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100

* matched load
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam supply={vdd}

.control
set num_threads=1
save inp inn loadp loadn
let k = 0
while k < 4
  set kk = "$&k"
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$kk dc = $&supply
  ac lin 1 @SPOT@ @SPOT@
  let g = (v(loadp) - v(loadn)) / (v(inp) - v(inn))
  let gdb = db(g)
  let gdeg = 180 / pi * cph(g)
  echo "sim_gain$kk = $&gdb"
  echo "sim_phase$kk = $&gdeg"
  let k = k + 1
end
.endc
.end
