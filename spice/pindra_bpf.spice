* pindra_bpf: two-integrator bandpass from two pindra_amp cores, with its well junctions and loads

.include pindra_wells.spice

* The section with both amplifiers' loops brought out: neta and netb are the network's end of
* each summing node, gatea and gateb the pair's; fouta and foutb are the followers' end of each
* output, outa and outb the rest. pindra_bpf joins them, and the loop benches open one pair
* and keep the others joined.
.subckt pindra_bpf_assembly inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5
+ netap netan gateap gatean netbp netbn gatebp gatebn
+ foutap foutan outap outan foutbp foutbn outbp outbn vdd vss

* no power-down in the section yet
xbias inp inn ibias vss vbn vcmref vdd vss pindra_bias
xnet inp inn netap netan outap outan netbp netbn outbp outbn tune0 tune1 tune2 tune3 tune4 tune5 vdd vss
+ pindra_bpf_net

* amp A, lossy integrator, and its common-mode loop
* The tail switches stay at the 0 dB setting, which the summing nodes' 0.72 V was sized for.
xampa gateap gatean xap xan foutap foutan vcmfba vbn vdd vss vss vdd vss pindra_amp
xcmfba outap outan vcmref vcmfba vbn vdd vss pindra_cmfb

* amp B, integrator
xampb gatebp gatebn xbp xbn foutbp foutbn vcmfbb vbn vdd vss vss vdd vss pindra_amp
xcmfbb outbp outbn vcmref vcmfbb vbn vdd vss pindra_cmfb

xrser outap outan loadp loadn vss pindra_rser

* follower well junctions of both cores, from the drawn wells of pindra_amp
xwellsa foutap foutan vdd vss pindra_wells
xwellsb foutbp foutbn vdd vss pindra_wells

* estimated wire loads from the series resistors to the pins
cwlp loadp vss 50f
cwln loadn vss 50f
.ends pindra_bpf_assembly

.subckt pindra_bpf inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5 vdd vss
xasm inp inn loadp loadn ibias tune0 tune1 tune2 tune3 tune4 tune5
+ sumap suman sumap suman sumbp sumbn sumbp sumbn
+ outap outan outap outan outbp outbn outbp outbn vdd vss pindra_bpf_assembly
.ends pindra_bpf
