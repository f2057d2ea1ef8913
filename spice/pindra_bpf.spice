* pindra_bpf: two-integrator bandpass from two pindra_amp cores, with its well junctions and loads

* The section with both amplifiers' loops brought out: neta and netb are the network's end of
* each summing node, gatea and gateb the pair's. pindra_bpf joins them, and the loop benches
* open one pair and keep the other joined.
.subckt pindra_bpf_assembly inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5
+ netap netan gateap gatean netbp netbn gatebp gatebn vdd vss

xbias inp inn ibias vbn vcmref vdd vss pindra_bias
xnet inp inn netap netan outap outan netbp netbn outbp outbn tune0 tune1 tune2 tune3 tune4 tune5 vss
+ pindra_bpf_net

* amp A, lossy integrator, and its common-mode loop
* The tail switches stay at the 0 dB setting, which the summing nodes' 0.72 V was sized for.
xampa gateap gatean xap xan outap outan vcmfba vbn vdd vss vss vdd vss pindra_amp
xcmfba outap outan vcmref vcmfba vbn vdd vss pindra_cmfb

* amp B, integrator
xampb gatebp gatebn xbp xbn outbp outbn vcmfbb vbn vdd vss vss vdd vss pindra_amp
xcmfbb outbp outbn vcmref vcmfbb vbn vdd vss pindra_cmfb

xrser outap outan loadp loadn vss pindra_rser

* follower well junctions of both cores, from the drawn wells of pindra_amp
* The cards are those of pindra_analog, the kit's junction values without the series
* resistance that stalled its transients.
.model pindra_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 eg=1.17 xti=3.0 tref=30
.model pindra_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 eg=1.17 xti=1.0 tref=30
dpwap outap vdd pindra_pw2dn area=451.34 pj=89.98
dpwan outan vdd pindra_pw2dn area=451.34 pj=89.98
ddnap vss vdd pindra_ps2dn area=565.08 pj=99.58
ddnan vss vdd pindra_ps2dn area=565.08 pj=99.58
dpwbp outbp vdd pindra_pw2dn area=451.34 pj=89.98
dpwbn outbn vdd pindra_pw2dn area=451.34 pj=89.98
ddnbp vss vdd pindra_ps2dn area=565.08 pj=99.58
ddnbn vss vdd pindra_ps2dn area=565.08 pj=99.58

* estimated wire loads from the series resistors to the pins
cwlp loadp vss 50f
cwln loadn vss 50f
.ends pindra_bpf_assembly

.subckt pindra_bpf inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5 vdd vss
xasm inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5
+ sumap suman sumap suman sumbp sumbn sumbp sumbn vdd vss pindra_bpf_assembly
.ends pindra_bpf
