* pindra_tune: R C replica of the bandpass section, timed against two clock periods
.subckt pindra_tune vbn tune0 tune1 tune2 tune3 tune4 tune5 tune_reset tune_charge tune_swap clk
+ tcmp_en tcmp vdd vss

* The replica current I runs through k units of the filter's R to make the reference and into a
* copy of the filter's C for exactly two clock periods, so the capacitor reaches the reference when
* k R C = 40 ns. I itself cancels, and it only has to keep both nodes below 0.6 V for the PMOS
* comparator (0.47 V at typical). The same tune_swap that swaps the comparator's inputs also
* swaps the two mirror outputs between resistor and capacitor, so the rounded mean of the two passes
* cancels the mirror's mismatch along with the comparator's offset.

* trial enable, high while tune_reset, tune_charge or tcmp_en is
xnrp0 idle0 tune_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrp1 idle1 tune_charge idle0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrp2 idle tcmp_en idle1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrn0 idle tune_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn1 idle tune_charge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrn2 idle tcmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn active idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp active idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* swap and charge phases
xswn swapb tune_swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp swapb tune_swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn swap swapb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp swap swapb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgn chargeb tune_charge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp chargeb tune_charge vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbn charge chargeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbp charge chargeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica current, 90 uA from the bias line
* L = 2 on the PMOS mirror keeps the systematic error from the two outputs' different Vsd small;
* what is left is the same at every code and sits in k.
xm0 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xmen pgate active sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff pgate active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm2 mirra pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm3 mirrb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* mirror outputs to resistor and capacitor, crossed in the second pass
xoa0 mirra swapb vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoa1 mirra swap ramp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob0 mirrb swapb ramp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob1 mirrb swap vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp current into the capacitor while tune_charge is high, to ground otherwise
* The current is steered, not stopped, so the mirror is settled when the window opens and both
* window edges pass through the same two inverters.
xst1 ramp charge vc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst0 ramp chargeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* capacitor reset, 7.5 pF to ground in about 1.5 ns
xrst vc tune_reset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* k units of R, the filter's own strip, and the trim of k in the last piece
* k = 5.246: five units of 1000 ohm and a 6.66 um piece of 246 ohm (typical). With it the chip's
* own search lands on codes 26, 7, 3 and 53 at typical, slow, slow_hot and fast, against 26, 6, 3
* and 54 from the bandpass section's search (self_tune, schematic network, extracted amplifier).
* What is left is the filter's finite-gain shift, which the replica cannot see. With bank units
* unequal to the filter's, it had read as a 3.8% spread of k.
*
* f0 budget, worst case over the corners
*   half a bank step                          0.63%  1.26% a code at slow_hot
*   replica against filter, 3 sigma           0.29%  kit mismatch: res_high_po 2.06e-2/sqrt(WL)
*                                                    on R2, R3 and k R, MIM 4.7e-3/sqrt(A)
*   comparator after the swap                 0.63%  6 mV at 3 sigma is 1.5% of a 0.40 V reference
*                                                    in one pass; the mean leaves the rounding
*                                                    of two floored passes, half a step at most
*   reference to current                      0      no amplifier sets I; the mirror outputs swap
*                                                    with the comparator's inputs and cancel too
*   start-to-sample skew                      0.25%  0.1 ns of 40 ns, the logic's flop and the
*                                                    two steering inverters, rise against fall
*   finite-gain shift                         1.0%   one code at slow (0.9% a code) or fast
*   sum                                       2.8%   against 3%
* Layout gradients between the replica and the filter are not in the kit's mismatch.
xrk0 vref rk1 vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xrk1 rk1 rk2 vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xrk2 rk2 rk3 vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xrk3 rk3 rk4 vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xrk4 rk4 rk5 vss sky130_fd_pr__res_high_po w=10.5 l=31.06
xrkt rk5 vss vss sky130_fd_pr__res_high_po w=10.5 l=6.66

* reference decoupling against the comparator's kickback, 5 ns with the string
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica C, 0.695 C fixed less one comparator input capacitor
* The input capacitor on the capacitor's side of the swap is part of the replica C in either
* pass, so the fixed MIM is cut by its area: 45.62^2 + 22.15^2 = 50.71^2, edges included.
xcfix vc vss sky130_fd_pr__cap_mim_m3_1 w=45.47 l=45.47

* bank, the filter's units and switches with the switch sources on ground
xcb0_0 vc bank0 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xsb0 bank0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xcb1_0 vc bank1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb1_1 vc bank1 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xsb1 bank1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
xcb2_0 vc bank2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb2_1 vc bank2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb2_2 vc bank2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb2_3 vc bank2 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xsb2 bank2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xcb3_0 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_1 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_2 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_3 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_4 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_5 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_6 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb3_7 vc bank3 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xsb3 bank3 tune3 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9
xcb4_0 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_1 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_2 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_3 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_4 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_5 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_6 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_7 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_8 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_9 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_10 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_11 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_12 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_13 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_14 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb4_15 vc bank4 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xsb4 bank4 tune4 vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.74 pd=76.64 ps=86.22
xcb5_0 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_1 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_2 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_3 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_4 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_5 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_6 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_7 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_8 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_9 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_10 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_11 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_12 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_13 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_14 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_15 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_16 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_17 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_18 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_19 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_20 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_21 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_22 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_23 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_24 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_25 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_26 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_27 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_28 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_29 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_30 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xcb5_31 vc bank5 sky130_fd_pr__cap_mim_m3_1 w=6.28 l=6.28
xsb5 bank5 tune5 vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=32 ad=20.88 as=22.18 pd=153.3 ps=162.9

* clock held high between trials
* The comparator resets while its clock is high. Holding it there outside a trial, with the
* flip-flop below, saves the comparator's switching current while the chip runs, and took about
* a tenth off the simulation time of the whole chip (3 us at typical).
xgin clkr clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgip clkr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgan0 gclk clkr gmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgan1 gmid active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap0 gclk clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgap1 gclk active vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* comparator enable one clock late
* The comparator's kickback moves the reference by about 50 mV at each reset, and the
* reference takes more than the 10 ns clock phase to recover through the string. The
* capacitor also keeps about 1 mV of each evaluation's charge. So of the two evaluations
* that tcmp_en spans, only the second runs, after a quiet hold: the enable passes through a
* flip-flop on clk and is ANDed with itself.
xck0n clkb gclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck0p clkb gclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck1n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck1p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma0n tcmp_en clkb mst0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma0p tcmp_en clki mst0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma1n mst1 mst0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma1p mst1 mst0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma2n mst2 mst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2p mst2 mst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma3n mst2 clki mst0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma3p mst2 clkb mst0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsl0n mst1 clki slv0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl0p mst1 clkb slv0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsl1n enlate slv0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl1p enlate slv0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsl2n slv2 enlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl2p slv2 enlate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsl3n slv2 clkb slv0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl3p slv2 clki slv0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp0 cmpenb tcmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xanp1 cmpenb enlate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xann0 cmpenb tcmp_en andmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xann1 andmid enlate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2n cmpen cmpenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2p cmpen cmpenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* comparator inputs, capacitor on inp in the first pass
xinp0 vc swapb cmpp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn0 vref swapb cmpn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp1 vref swap cmpp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1 vc swap cmpn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal input capacitors
* The comparator's kickback leaves its inputs through its 4.9k resistors during the decision.
* With the capacitor on one input and the reference's 5.3k on the other, the unequal return
* moved the threshold by about 1% (replica run at typical, code 28). Equal 1 pF at both inputs
* keep that charge common-mode until the decision is made.
xcinp cmpp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcinn cmpn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmp cmpp cmpn gclk cmpen tcmp vdd vss pindra_comp
.ends pindra_tune
