Pindra model parameters: core opened at the summing nodes, probed at one frequency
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
rsp cm inp 50
rsn cm inn 50

* Both ends of each summing node are held at the closed core's level from the block run,
* so the core keeps its operating point with the loop open. The gates are driven in
* antiphase for the pair's admittance, or held while 1 mA goes into each gain node for its
* admittance and for the follower's gain with its real load.
xo inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok
+ sumfp sumfn sump sumn outp outn outp outn vdd 0 pindra_assembly

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100
vgp sump 0 dc 0.72 ac 1
vgn sumn 0 dc 0.72 ac 1 180
vfp sumfp 0 dc 0.72
vfn sumfn 0 dc 0.72
ixp 0 xo.xp dc 0 ac 0
ixn xo.xn 0 dc 0 ac 0

* matched load
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

.csparam supply={vdd}

.control
set num_threads=1
save all @m.xo.xamp.@PAIR@.msky130_fd_pr__nfet_01v8_lvt[gm]
compose levels values @LEVELS@

let k = 0
while k < 4
  set kk = "$&k"
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$kk dc = $&supply
  let level = levels[k]
  alter vgp dc = level
  alter vgn dc = level
  alter vfp dc = level
  alter vfn dc = level
  op
  let gm_pair = @m.xo.xamp.@PAIR@.msky130_fd_pr__nfet_01v8_lvt[gm]
  let offset = v(outp) - v(outn)
  echo "open_gm_pair$kk = $&gm_pair"
  echo "open_output_offset$kk = $&offset"

  * gates driven
  ac lin 1 @PROBE@ @PROBE@
  let vg = v(sump) - v(sumn)
  let ygate = (i(vgn) - i(vgp)) / vg
  let a1 = -(v(xo.xp) - v(xo.xn)) / vg
  let re = real(ygate)
  let im = imag(ygate)
  echo "probe_gate_re$kk = $&re"
  echo "probe_gate_im$kk = $&im"
  let re = real(a1)
  let im = imag(a1)
  echo "probe_first_stage_re$kk = $&re"
  echo "probe_first_stage_im$kk = $&im"

  * gain nodes driven
  alter vgp acmag = 0
  alter vgn acmag = 0
  alter ixp acmag = 1m
  alter ixn acmag = 1m
  ac lin 1 @PROBE@ @PROBE@
  let vx = v(xo.xp) - v(xo.xn)
  let ynode = 2m / vx
  let af = (v(outp) - v(outn)) / vx
  let hl = (v(loadp) - v(loadn)) / (v(outp) - v(outn))
  let re = real(ynode)
  let im = imag(ynode)
  echo "probe_gain_node_re$kk = $&re"
  echo "probe_gain_node_im$kk = $&im"
  let re = real(af)
  let im = imag(af)
  echo "probe_follower_re$kk = $&re"
  echo "probe_follower_im$kk = $&im"
  let re = real(hl)
  let im = imag(hl)
  echo "probe_load_re$kk = $&re"
  echo "probe_load_im$kk = $&im"
  alter ixp acmag = 0
  alter ixn acmag = 0
  alter vgp acmag = 1
  alter vgn acmag = 1
  let k = k + 1
end
.endc
.end
