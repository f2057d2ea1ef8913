* pindra_rser: the 50 ohm series resistors between the follower outputs and the load pins
.subckt pindra_rser outp outn loadp loadn vss

* 50.4 ohm at typical
* At 40 um wide the heads are under a fifth of the value, and the two sides match to about
* 0.3% at one sigma.
xrsp outp loadp vss sky130_fd_pr__res_high_po w=40 l=4.9
xrsn outn loadn vss sky130_fd_pr__res_high_po w=40 l=4.9
.ends pindra_rser
