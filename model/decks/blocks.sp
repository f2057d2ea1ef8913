Pindra model parameters: core with its loads, feedback network, trim DAC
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

* core with the loop closed at DC and a voltage injected at the pair's gates
vcm cm 0 0.9
rsp cm inp 50
rsn cm inn 50
xa inp inn loadp loadn ibias clk t0 t1 t2 t3 t4 t5 cal cmp_en sel0 sel1 sel2 sel3 q rst_n pd bias_mask
+ toff toff toff toff toff toff toff toff toff toff tcmp sok
+ sumfp sumfn sumap suman outp outn outp outn vdd 0 pindra_assembly

* powered up, the detector's bias leg watched, the tuning replica idle
rpd 0 pd 100
rmask 0 bias_mask 100
rtoff 0 toff 100
vinjp jp sumap dc 0 ac 1
vinjn jn suman dc 0 ac -1
vyp sumfp jp dc 0
vyn sumfn jn dc 0
rl loadp loadn 100
clp loadp 0 1p
cln loadn 0 1p

* feedback network alone, three copies for its admittances: summing node, output and
* input driven in turn, the other ports held at the core's levels
viap iap 0 dc 0.9
vian ian 0 dc 0.9
vsap sap 0 dc 0.72 ac 1
vsan san 0 dc 0.72 ac -1
voap oap 0 dc 0.55
voan oan 0 dc 0.55
xfa iap ian sap san oap oan sel0 sel1 sel2 sel3 cal vdd 0 pindra_fbnet
vibp ibp 0 dc 0.9
vibn ibn 0 dc 0.9
vsbp sbp 0 dc 0.72
vsbn sbn 0 dc 0.72
vobp obp 0 dc 0.55 ac 1
vobn obn 0 dc 0.55 ac -1
xfb ibp ibn sbp sbn obp obn sel0 sel1 sel2 sel3 cal vdd 0 pindra_fbnet
vicp icp 0 dc 0.9 ac 1
vicn icn 0 dc 0.9 ac -1
vscp scp 0 dc 0.72
vscn scn 0 dc 0.72
vocp ocp 0 dc 0.55
vocn ocn 0 dc 0.55
xfc icp icn scp scn ocp ocn sel0 sel1 sel2 sel3 cal vdd 0 pindra_fbnet

* trim DAC alone with its own bias block, at codes 0 and 63 and with cal high
ibd vdd ibd 100u
xbd cm cm ibd 0 vbd vcmd vdd 0 pindra_bias
vd0p d0p 0 1.1
vd0n d0n 0 1.1
vd63p d63p 0 1.1
vd63n d63n 0 1.1
vdhp dhp 0 1.1
vdhn dhn 0 1.1
xd0 d0p d0n 0 0 0 0 0 0 0 vbd vdd 0 pindra_trim
xd63 d63p d63n vdd vdd vdd vdd vdd vdd 0 vbd vdd 0 pindra_trim
xdh dhp dhn 0 0 0 0 0 0 vdd vbd vdd 0 pindra_trim

* one DAC unit on its own for its gm/ID, because a drawn DAC's devices are renumbered
vdu du 0 1.1
xunit du vbd 0 0 @UNIT@

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xa.xamp.@PAIR@.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xa.xamp.@LOAD@.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xa.xamp.@FOLLOWER@.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xa.xamp.@SINK@.msky130_fd_pr__nfet_01v8[gm] @m.xunit.msky130_fd_pr__nfet_01v8[gm] @m.xunit.msky130_fd_pr__nfet_01v8[id]

let k = 0
while k < 4
  set kk = "$&k"
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$kk dc = $&supply

  * closed core's levels
  op
  let vsum = v(sumap)
  let vout = v(outp)
  let vgain = v(xa.xp)
  echo "vsum$kk = $&vsum"
  echo "vout$kk = $&vout"
  echo "vgain$kk = $&vgain"

  * blocks held at those levels
  alter vsap dc = vsum
  alter voap dc = vout
  alter vsan dc = vsum
  alter voan dc = vout
  alter vsbp dc = vsum
  alter vobp dc = vout
  alter vsbn dc = vsum
  alter vobn dc = vout
  alter vscp dc = vsum
  alter vocp dc = vout
  alter vscn dc = vsum
  alter vocn dc = vout
  alter vd0p dc = vgain
  alter vd0n dc = vgain
  alter vd63p dc = vgain
  alter vd63n dc = vgain
  alter vdhp dc = vgain
  alter vdhn dc = vgain
  alter vdu dc = vgain
  op

  * network resistances at the operating point
  let rin = (v(iap) - v(sap)) / (-i(viap))
  if k = 0
    let vtap = v(xfa.tap0p)
  end
  if k = 1
    let vtap = v(xfa.tap1p)
  end
  if k = 2
    let vtap = v(xfa.tap2p)
  end
  if k = 3
    let vtap = v(xfa.tap3p)
  end
  let rf = (v(sap) - vtap) / i(voap)
  let rsw = (vtap - v(oap)) / i(voap)
  echo "rin$kk = $&rin"
  echo "rf$kk = $&rf"
  echo "rsw$kk = $&rsw"

  * device operating points
  let gm_pair = @m.xa.xamp.@PAIR@.msky130_fd_pr__nfet_01v8_lvt[gm]
  echo "gm_pair$kk = $&gm_pair"
  let gm_load = @m.xa.xamp.@LOAD@.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo "gm_load$kk = $&gm_load"
  let gm_follower = @m.xa.xamp.@FOLLOWER@.msky130_fd_pr__nfet_01v8_lvt[gm]
  echo "gm_follower$kk = $&gm_follower"
  let gm_sink = @m.xa.xamp.@SINK@.msky130_fd_pr__nfet_01v8[gm]
  echo "gm_sink$kk = $&gm_sink"
  if k = 0
    let unit = ((i(vd63n) - i(vd63p)) - (i(vd0n) - i(vd0p))) / 126
    let half = i(vd0n) - i(vdhn)
    echo "unit_current = $&unit"
    echo "half_current = $&half"
    let unit_gm_id = @m.xunit.msky130_fd_pr__nfet_01v8[gm] / @m.xunit.msky130_fd_pr__nfet_01v8[id]
    echo "unit_gm_over_id = $&unit_gm_id"
  end

  * sampled responses, kept for the cross-check
  ac dec 10 1e5 3e9
  let vg = v(sumap) - v(suman)
  let a = -(v(outp) - v(outn)) / vg
  let ypair = (i(vinjp) - i(vinjn)) / vg
  let hload = (v(loadp) - v(loadn)) / (v(outp) - v(outn))
  let ysum = (i(vsan) - i(vsap)) / (v(sap) - v(san))
  let yfeedback = (i(vsbp) - i(vsbn)) / (v(obp) - v(obn))
  let yinput = (i(vscp) - i(vscn)) / (v(icp) - v(icn))
  let a_re = real(a)
  let a_im = imag(a)
  let ypair_re = real(ypair)
  let ypair_im = imag(ypair)
  let hload_re = real(hload)
  let hload_im = imag(hload)
  let ysum_re = real(ysum)
  let ysum_im = imag(ysum)
  let yfeedback_re = real(yfeedback)
  let yfeedback_im = imag(yfeedback)
  let yinput_re = real(yinput)
  let yinput_im = imag(yinput)
  wrdata open{$kk}.dat a_re a_im ypair_re ypair_im hload_re hload_im ysum_re ysum_im yfeedback_re yfeedback_im yinput_re yinput_im

  * network copies at the probe frequency
  ac lin 1 @PROBE@ @PROBE@
  let ysum = (i(vsan) - i(vsap)) / (v(sap) - v(san))
  let yfeedback = (i(vsbp) - i(vsbn)) / (v(obp) - v(obn))
  let yinput = (i(vscp) - i(vscn)) / (v(icp) - v(icn))
  let re = real(ysum)
  let im = imag(ysum)
  echo "probe_network_re$kk = $&re"
  echo "probe_network_im$kk = $&im"
  let re = real(yfeedback)
  let im = imag(yfeedback)
  echo "probe_feedback_re$kk = $&re"
  echo "probe_feedback_im$kk = $&im"
  let re = real(yinput)
  let im = imag(yinput)
  echo "probe_input_re$kk = $&re"
  echo "probe_input_im$kk = $&im"
  let k = k + 1
end

* 0 dB: offset and trim steps in closed loop and with the summing nodes shorted
alter vsel0 dc = $&supply
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 0
foreach mode 0 1
  alter vcal dc = 0
  if $mode = 1
    alter vcal dc = $&supply
  end
  alter vt0 dc = 0
  alter vinjp dc = 0
  alter vinjn dc = 0
  op
  let dl = v(loadp) - v(loadn)
  let dout = v(outp) - v(outn)
  set load0 = "$&dl"
  set out0 = "$&dout"
  alter vt0 dc = $&supply
  op
  let dl = v(loadp) - v(loadn)
  let dout = v(outp) - v(outn)
  set load1 = "$&dl"
  set out1 = "$&dout"
  alter vt0 dc = 0
  alter vinjp dc = 0.5m
  alter vinjn dc = -0.5m
  op
  let dl = v(loadp) - v(loadn)
  let dout = v(outp) - v(outn)
  let step_load = $load1 - $load0
  let step_out = $out1 - $out0
  let gain_load = (dl - $load0) / 1m
  let gain_out = (dout - $out0) / 1m
  let load0 = $load0
  let out0 = $out0
  echo "step_load$mode = $&step_load"
  echo "step_out$mode = $&step_out"
  echo "offset_gain_load$mode = $&gain_load"
  echo "offset_gain_out$mode = $&gain_out"
  echo "mid_load$mode = $&load0"
  echo "mid_out$mode = $&out0"
end
.endc
.end
