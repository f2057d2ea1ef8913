Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and its fix. The
first entries were met at the typical corner (tt, 27 C), the later ones over the corners.
Every figure comes from a schematic run of ngspice unless the entry says otherwise.

Pair at minimum length had no gain
----------------------------------

The first pair was nfet_01v8_lvt at L = 0.15 um. Closed at 0 dB, the gain into the load came
out at -7.75 dB instead of -6 dB. The LVT device at minimum length has an output resistance
of about 480 ohm at 1.6 mA (gm/gds of 15 in the gm/ID table), so the open-loop gain was
21 dB. The pair is now 400/0.25 um, where gm/gds is about 55, and the loads moved to
pfet_01v8_lvt at L = 1 um. The open-loop gain is about 30 dB.

pfet_01v8 has a 1 V threshold
-----------------------------

A pfet_01v8 at L = 0.35 um needs a Vsg of 1.15 V for 5 uA/um. A PMOS error pair with its
inputs at 0.55 V would leave its tail about 0.1 V at 1.62 V. The error pair, its tail and
the output mirror of the common-mode amplifier use pfet_01v8_lvt instead, whose threshold is
about 0.35 V. The core's loads use it too, so the load gates sit near 0.95 V, inside the error
amplifier's output range.

Follower sinks near the edge of saturation
------------------------------------------

With vbn taken from a 5/1 um diode at 100 uA (20 uA/um) every mirror from it had 0.33 V of
Vdsat, and the follower sinks have 0.40 V of Vds at the bottom of the output swing. The
reference is now 10/1 um (10 uA/um) and the sinks are 300/0.5 um, with 0.20 V of Vdsat at
4.5 mA.

Gain steps short of 4 dB
------------------------

With the taps at exactly 10^(k/5) Rin the steps at 20 MHz were 3.77, 3.66 and 3.47 dB. The
open-loop gain left at 20 MHz is about 19, which takes 0.5 dB off the 0 dB setting and 2.3 dB
off the 12 dB setting. The taps are now set against that loop gain (1.07, 1.74, 2.91 and
5.01 Rin), which gave 4.00 to 4.02 dB at typical. At the slow corner the last step was still
3.23 dB, for the reason below.

Loads out of saturation at the slow corner
------------------------------------------

At ss, -40 C and 1.62 V the follower needed 0.76 V of Vgs, which put the gain nodes at 1.31 V
and left the PMOS loads 0.31 V of Vsd against 0.24 V of Vdsat. Their gds rose from 0.19 to
0.52 mS, the open-loop gain fell from 41 to 24, the 8 to 12 dB step read 3.28 dB and the
0 dB gain into the load -7.05 dB. Doubling the loads' width instead cost 10 dB of HD3 at
typical (-57 to -47 dBc), so the followers were widened from 200 to 400 um. Their Vgs fell
by about 45 mV, and the last step at slow is now 3.74 dB with HD3 at -52 dBc.

Calibration short kicked the common mode
----------------------------------------

In the start-up run the output common mode was within 1.4 mV of its final level by the end
of the ramp, but jumped 38 mV when cal rose and 44 mV when it fell, so the settling figure
read 4 us. The buffer's 100 ps edge drove the short's channel charge into both summing nodes
at once. The short's gate now goes through 50k and 0.3 pF (20 ns), and the common mode stays
inside 10 mV at typical. Series resistors of 4.9k at the comparator's inputs were tried
first and left those two steps as they were, but they are still needed: taken out again,
the start-up run at the fast corner read 3060 ns, because the comparator's kickback alone
moved the common mode by more than 10 mV during the search.

Detector trip with the new bias reference
-----------------------------------------

The power-on detector compares a tap of the supply with vbn. With the reference diode widened
to 10/1 um, vbn fell from about 1.0 V to 0.86 V and the trip would have fallen to 1.23 V,
below the 1.3 V that the power-up wait is sized for. The tap moved from 0.7 to 0.6 of the
supply, which puts the trip at 1.44 to 1.54 V over tt, ss and ff at -40 and 85 C on a 10 us
ramp.

Comparator pair starved at the slow corner
------------------------------------------

A pfet_01v8 pair at L = 0.5 um conducts about 0.01 uA/um at ss, -40 C and 1.62 V with its
inputs at 0.65 V, against 1.6 uA/um at L = 0.15 um, because the long device's threshold is
near 1 V. The pair is 240/0.15 um (36 um2 a device, 1.5 to 1.7 mV of offset sigma in the
block's mismatch runs) and the tail is kept narrow.

Wide DAC devices did not match their units
------------------------------------------

One 32/4 um device carried 23% more current than 32 units of 1/4 um at tt (31% at ss),
because the narrow unit's effective width differs from its drawn width. Every bit is now
built from repeated 1/4 um units, and the DNL in the block run is 0.02 LSB.

Detector output floated up at low supply
----------------------------------------

Below about 0.7 V every transistor of the detector is off, and at -40 C the junction
capacitances divided the supply so that rst_n reached half of it. A 1 Mohm resistor from
rst_n to ground now holds it low at any supply.

Open items from the block runs
------------------------------

The DAC's capacitance on a gain node is 53 fF at ff, 1.98 V and 85 C with every unit on one
side, above the 30 fF aimed for, because the steering switches leave saturation there. It is
14 fF at typical with the bias used now.

Loads out of saturation hot at the low supply
---------------------------------------------

At ss, 1.62 V and 85 C (the corner ``slow_hot``) the 0 dB gain into the load read -7.28 dB
and the gain steps 3.24 to 3.65 dB, in ``ac`` runs with the trim at mid code. tt and ff at
85 C and 1.62 V missed the steps too. The summing-node common mode is set by the divider of
Rin and Rf between the 0.9 V input and the 0.55 V output, so it rose from 0.72 V at 0 dB to
0.84 V at 12 dB. The tail resistor's voltage went from 0.107 V to 0.176 V and the pair
current rose by 65%. The common-mode loop pulled the load gates to 0.61 V to carry it, the
loads had 0.40 V of Vsd against 0.48 V of Vdsat, and the open-loop gain fell to 12. Even at
0 dB it was only 18, because the loads' Vdsat was 0.38 V there.

The tail is now a string of four res_high_po segments, and the tap select shorts the lower
ones through nfet_01v8 switches whose sources sit at ground with the full supply on their
gates. Each step up in gain adds a segment, so the pair current at typical stays between
1.33 and 1.40 mA a side at every setting (1.43 to 2.45 mA before). The loads went from 320
to 640 um and the followers from 400 to 600 um, which gives the loads 0.42 V of Vsd against
0.27 V of Vdsat at slow_hot and an open-loop gain of 30 there. The taps were then reset
against the new loop gain. The 0 dB gain is now -6.73 dB and the steps 3.96 to 3.97 dB at
slow_hot, and supply power at typical is within 0.7 mW across the settings.

Extracted core ten times slower to simulate
-------------------------------------------

With the drawn core in place, ``hd3`` took 220 to 370 s a corner and calibration runs passed
10 minutes, against 22 s and about 3 minutes on the schematic, so ``signoff run`` could not
finish inside CI's time. Magic extracts every finger as its own transistor, which turned the
core's 17 devices into 452 BSIM4 instances. ``scripts/merge_fingers.py`` now merges fingers
that share model, gate, bulk, length, width and the same two diffusion nets into one device
with ``nf`` fingers, summing the junction areas and perimeters, and keeps every extracted
capacitor. signoff checks that the merged netlist still matches the schematic and holds
Magic's capacitance. ``hd3`` at typical gave -61.42 dBc merged against -61.45 dBc unmerged.

Power-on detector missing its trip at the slow corner
-----------------------------------------------------

In the full run with the core extracted, sample 7 of the trimmed-offset runs at ss, 1.62 V
and -40 C never released reset, so calibration did not start and the bench stopped at 6.4 us.
The detector compares a tap at 0.58 of the supply with vbn through a pair of w=0.5, l=8
nfet_01v8 devices. Their tap then sat 51 mV above vbn at 1.62 V, but the pair and its PMOS
mirror had a larger offset. 24 mismatched copies at ss and -40 C on a 10 us ramp tripped at
1.47 to 1.62 V (1.545 V mean, 40 mV sigma), which left the supply at its lowest only two sigma
above the trip.

The tap moved down the string to 0.62 of the supply (0.70 once tripped, for hysteresis), the
pair grew to w=2, l=8 and the mirror to w=4, l=1. The same 24 copies now trip at 1.44 to
1.49 V (13 mV sigma), and ``por_tran`` gives 1.37 to 1.47 V over the corners and their
crossings, 0.15 V below the lowest supply.

Calibration runs passing their time limit
-----------------------------------------

Once the follower well junctions stood beside the core, the full run stopped the ``cal`` run at
slow_hot after 10 minutes, while the other corners took about 4 minutes. Each kit diode puts a
series resistance that its model scales to almost nothing in front of its junction (169 fF for
each p-well at the slow corner), an inner node with a time constant far below a picosecond.
The trapezoidal rule does not damp a pole that fast, so the node rang from one time point to
the next, the step fell from the 50 ps print step to 15 ps and one
point in ten was rejected. It struck some corners and mismatch samples and not others: with
trtol at 7 alone, sample 4 of the slow corner at -40 C still stalled, and Gear integration
stalled the slow corner itself. Removing the diodes or running Gear cured that sample, which
located the cause. The ``cal`` and ``startup`` benches now set ``xmu=0.4``, which damps the
trapezoidal rule, with trtol back at 7 (``set xtrtol=7``, where XSPICE lowers it to 1) and a
200 ps print step. The slow corner and that sample both ran in 75 s and matched the Gear run
within 4 uV of offset. In the next full run the 19 ``cal`` runs took 65 to 265 s each and the
six ``startup`` runs 150 to 490 s, and the typical gain and power moved by 0.005 dB and 0.12 mW
against the old settings.

Noise figure over its stretch limit at slow_hot
-----------------------------------------------

The first whole run with the noise bench gave a noise figure at 12 dB and 50 MHz of 14.03 to
16.15 dB over the corners, above the stretch row's 16 dB at slow_hot. The noise bench lists
each device's part of the output noise: the two input resistors made 71% of it at slow_hot, the
feedback strings 16% and the input pair 7%. The figure is referred to a 290 K source, so at
85 C the resistors' own 4kTR weighs 1.23 times more against the source than at 17 C. With Rin
at 1017 ohm against 50 ohm a side, the input resistors alone put the figure near 13.3 dB at
290 K. Every resistor of the input and feedback network now sits at 0.85 of its first value
(Rin 864 ohm), each widened by the square root of 1/0.85 so that its body area, and with it
its matching, stays the same. In ``signoff sim`` runs of ac, loop, cmloop, noise and model at
the four corners the noise figure fell to 13.42 to 15.54 dB, the bandwidth at slow_hot rose
from 433 to 460 MHz, and the steps stayed within 3.94 to 4.09 dB.

Implant spacing at the top of the trim DAC's array
--------------------------------------------------

The first drawing of ``pindra_trim`` failed KLayout's psdm.1 rule (0.38 um) at the top of the
unit array, where the top row's tap strip and the ring's top side were 0.05 um apart in p
implant. The ring's top side now abuts that tap strip, so the two implants merge.

Gain-node capacitance of the drawn trim DAC
-------------------------------------------

The extracted DAC puts 120 fF on each gain node at ff, 1.98 V and 85 C, against 55 fF in the
schematic (24 to 34 fF at the other corners, against 15 fF at typical). The wiring of xp and
xn themselves is only 9 to 11 fF. The rest is the bit nodes' wiring, about 60 fF to vss and
vbn, mostly the metal 2 tracks that must cross the array in every row, which the gain node
sees whenever the steering switches are in triode, as they are at ff and 1.98 V. Ending each
trunk at its last track took it from 124 to 120 fF. It is left as it is, because the gain
nodes carry about 0.4 pF of the core's own wiring and the compensation capacitors, and the
system rows are judged with it in place.

A planted layout slip that LVS caught
-------------------------------------

The first planted fault for the feedback network's script drew each p-side Rf strip with the
previous segment's length, an off-by-one in the strip loop, and was meant to be caught by the
tap-ratio row alone. LVS failed it first, because the sign-off's LVS compares each resistor's
width and length within 1%, so only the body terminal is left out of the comparison. The
planted fault is now a slip that stays inside that tolerance: the lengths are put on the grid
with ``round()`` to the whole micron, which moves the tap ratios by 0.86 to 0.92% against the
row's 0.5%.

Switch rows inside the feedback network's bus zone
--------------------------------------------------

The first placement of the tap switches put their rows inside the metal 3 bus zone under the
resistor array. The rows' height is now taken from the lowest bus.

Time step collapse in one calibration sample with the matching blocks extracted
-------------------------------------------------------------------------------

The first whole run with the feedback network, trim DAC and comparator extracted lost one of
the 16 ``cal`` runs (slow, 85 C, sample 2): the step fell to 2.5e-22 s at 7.69 us, on a rising
clock edge, at the output of the logic's bridge, and ngspice stopped the run. The same run with
a maximum step of 200 ps failed at the same point, and with ``xmu`` at 0.3 in place of 0.4 it
ran through in 97 s with the same code (40) and 23 codes of margin. The same whole run stopped
the ``startup`` run of slow sample 2 at its 10 minute limit; with 0.3 it ran through in 8.3
minutes alone (slow and sample 1 take about 3.5), settled at once and trimmed to 0.05 mV. The
clean-clone CI run with 0.3 then stalled sample 8 of ``cal`` at slow and 85 C past 10 minutes,
which ran in about 2 minutes with 0.4 or 0.35. With 0.35 both samples run through (sample 2 in
86 s, code 40 again), so ``cal`` and ``startup`` use 0.35, and ``startup`` may take 20 minutes.
Every other ``cal`` run of that CI took 90 to 135 s.

The cause was the well junctions after all. The kit's pw2dn and ps2dn cards give a series
resistance of 900e-12 ohm m2, which at these areas is about 2e-12 ohm. Its inner node put a
conductance near 5e11 S in the matrix: an operating point of the kit's p-well diode alone
reported 61 uA of reverse current at 1.2 V, where the same junction without the resistance
gives 1.2 pA. Damping (xmu from 0.3 to 0.4) or Gear only moved the stall from one run to
another; Gear stalled the typical corner and slow sample 6 at 85 C. ``pindra_wells`` now
carries the kit's junction values and corner capacitance parameters in two diode cards of its
own with the series resistance left out, as the kit's own noresistor variant of pw2dn does. The
capacitance at 20 MHz is the same to ten digits at tt. ``cal`` and ``startup`` are back on
SPICE's trapezoidal rule with no damping: all 20 ``cal`` runs finished within 6 minutes on 8
cores, the typical corner in 120 s, and the six ``startup`` runs in 3.5 minutes; the typical
offset, code and power did not move.
The spurious reverse current of the two deep n-well junctions had also stood in the supply
current: the worst power at typical (12 dB) read 22.77 mW in the clean-clone run of 18d470c and
22.58 mW in that of d8f1485, with nothing else changed in the circuit.

Common-mode error amplifier's tail out of saturation at the slow corners
------------------------------------------------------------------------

The first run of the ``op`` bench showed the PMOS tail of ``pindra_cmfb`` 108 mV below its
Vdsat at slow and 85 mV below at slow_hot, where it gave 12.5 uA of the 18.6 uA that its mirror
asks. The tail sits one Vsg of the error pair above the 0.55 V outputs, and at 1.62 V and -40 C
the 4/1 um LVT pair needed almost all that was left. No row saw it, because the loop still held
the common mode with less tail current. The tail mirror went to 16/1 um and the pair to 8/1 um,
which leaves 47 mV of saturation margin and 16.0 uA at slow. The common-mode phase margin moved
by less than 0.3 deg at every corner (``cmloop``).

Bandpass section: the two-integrator loop is unstable in common mode
--------------------------------------------------------------------

The first cut of ``pindra_bpf`` meets its differential rows in AC (f0, Q, gain and code after the
search, each amplifier's loop margin at both ends of the bank), but its transient never settles.
Started from its operating point at 1.8 V, a 20 uA common-mode kick grows about fivefold a period
at about 9 MHz, with the two amplifiers in antiphase, and reaches the rails within 300 ns. The
differential loop goes from amp A through R2 and amp B and back through R3 with its sides
crossed, which gives the inversion that a resonator needs. The common mode sees no crossing. Each
pindra_amp has a resistor tail, so a common-mode step at its summing nodes moves its pair current
and its output common mode, and the common-mode loop through both amplifiers closes with the
sign of positive feedback. Its loop gain is still 15 to 26 dB where its phase passes -180 deg
(``bpf_cmloop`` draft runs at the four corners). The driver alone has the same path through one
amplifier, which is negative feedback there.

A single amplifier with its error amplifier, its summing nodes driven in common mode from an
ideal source, has a common-mode gain of 0.3 at 1 MHz, 3.0 at 9 MHz and 10 at 20 MHz (schematic
error amplifier, extracted core, typical): the error amplifier's loop through the load gates has
little gain left by 20 MHz, and the 45 ohm tail gives the pair a common-mode transconductance
of about 8 mS a side. The loop through R2 and R3 is then the differential resonator without its
sign inversion, which has a real pole in the right half-plane, and only a small common-mode
gain in each amplifier would keep it stable.

Fix (first attempt): each summing node returns to both outputs of its own amplifier through
two equal resistors, 1.5 mS a node. The differential currents of the two cancel, so the
transfer is unchanged and each summing node only gains 667 ohm of differential load to ground;
the common mode gains a local negative loop in each amplifier that outweighs the path through
the other. The feed that sets the summing nodes at 0.72 V moved from the input pins to vdd,
because it now also carries the return pairs' current: from 1.8 V it needs a sixth of the
conductance and draws nothing through the source, which left the output common mode at 548 mV
in place of 537 mV. Draft runs at four corners and codes 0, 32 and 63 (schematic network)
read the common-mode loop gain still 3.4 dB or more below 100 MHz at 1.0 mS and 6.7 dB or more
at 1.5 mS, with 90 deg or more at the crossover; at 0.5 mS the section still oscillated, at
0.75 mS the loop crossed unity near 10 MHz with 38 deg at fast. A kick at 1.0 mS died away
fortyfold every 200 ns. The added load lowered Q at typical from 2.00 to 1.86 and the spread of
the gain over the corners from 0.57 to 0.89 dB (the same at 1.25 mS), so RQ went from 2.46 to
2.79 kohm and R1 from 1.90 to 1.92 kohm to centre them (``bpf_tune`` at the four corners). The
section then settles after the supply ramp (``bpf_power``: 43.96 mW, 547.7 mV at typical) and
the four common-mode loop benches read 92 to 96 deg at typical.

The first measurement of that loop had also been wrong. ``scripts/loopgain.py`` anchored its
phase at the lowest frequency where T lay within 45 deg of the positive real axis. In this loop T
starts near -76 deg at 100 kHz, its phase passes -180 deg near 7 MHz with |T| near 30 dB, and it
comes round again before crossing unity at 350 MHz; the anchor fell after the turn and the
unstable loop read 96 deg. The phase is now continuous from the lowest frequency, where every
stored loop record of the driver and the section read the same margins as before, and the
unstable loop reads -267 deg. A test with a known answer holds a loop whose phase turns past
-180 deg below its crossover.

Bandpass bank too narrow at the crossings
-----------------------------------------

The first crossing runs of the section (``make crossings``) found the bank at its end at two
crossings: ff at -40 C and 1.98 V with low passives needed code 69 and ended at 63, 4.2% above
20 MHz, and ss at -40 C with low passives ended at 63, 1.3% above. The locked corners only pair
low passives with 85 C, where res_high_po is higher. The bank steps went from 0.01 C to 0.0112 C
(unit MIM 6.28 um square in place of 5.92) and the fixed part from 0.7 C to 0.695 C, so codes 3 to
62 cover the locked corners and every crossing (``bpf_tune`` at all eleven), with half a step
still within 0.63% of f0.

Wake from power-down reset the logic
------------------------------------

The first whole-chip run of ``pd`` powered down with 1.9 uA and woke with rst_n falling 180 ns
after pd fell, so the logic started its power-up wait again and ready stayed low. The logic
released the detector's bias-good mask 80 ns after it restored the bias, as the plan's 20 to 40
ns for vbn suggested. vbn charges every mirror gate of the core from 0 V and took about 450 ns to
pass 0.85 V (typical), and the detector's bias-good leg saw it low. The mask went to 36 clocks
(720 ns), with ready at 44 clocks, 0.93 us after the pd pin falls. The clean-clone run then reset
the logic at the slow corner: vbn still climbed at 1 V/us, because the LVT PMOS that parts vbn
from the bias pin in power-down passed only some 30 uA at ss and -40 C with its source at 0.9 V.
An NMOS beside it, gated by the inverse of pd, makes it a transmission gate, and vbn now passes
0.83 V 150 ns after the bias returns at slow (power-down run at slow, schematic bias).

Logic library not loaded by the command benches
-----------------------------------------------

The first ``self_tune`` run printed no code: the deck it wrote included ``spice/pindra.spice``,
whose d_cosim model names the library under ``$ROOT``, which only signoff replaces in the decks it
runs itself. ngspice printed "Cannot open shared library" and ran the analog part with the logic's
outputs at zero, and the bench's log check did not know that line. The benches that write chip
decks now define the model first, with the project's root in it, and the log check fails on
"cannot open" and "failed to load".

Replica bank unlike the filter's
--------------------------------

The replica's first cut copied the filter's bank before its unit grew to 6.28 um, so its steps
were 0.01 C against the filter's 0.0112 C. Its codes then drifted from the section's own by
corner, and the drift read as the filter's finite-gain shift, a 3.8% spread of k, which broke
the F1 budget (4.15% against 3%). With the same units and fixed part as the filter, the chip's
code came within one of the search's at every corner (``self_tune``) and the budget closes at
2.8%.

Searches below the supply on a board ramp
-----------------------------------------

On a supply that rises at 10 mV/us after 1.3 V, the searches started 256 clocks after the
detector released reset and ran at 1.39 to 1.47 V. At the slow corner (ss, -40 C) the trimmed
offset then read +7.0 to +8.7 mV once the supply was final, with the code at 0. Two blocks leave
their working region there. The comparator's pfet_01v8 pair at L 0.15 has too little Vsg with
its inputs at 0.55 V: alone (``comp_decision``, schematic, ss, -40 C) it decided within 8.5 ns at
1.55 V and not at all at 1.50 V and below, so every decision went one way. The driver's PMOS
loads leave saturation as the supply falls, because the gain nodes sit at 0.55 V plus a follower
Vgs of 0.67 V. A DC sweep of the calibration state gave an open-loop step of 4.0 mV per code at
1.62 V, 2.3 mV at 1.50 V and 0.9 mV at 1.44 V. The pair is now pfet_01v8_lvt at L 0.5 (20 um
fingers), which decides at 1 mV in 6.0 ns at 1.35 V (ss, -40 C, schematic). Extracted, the pair
alone still made no decision at 1.40 V, because o1 and o2 stalled near vdd less a PMOS
threshold with some 34 fF of wiring each, so the cross-coupled PMOS are LVT at L 0.35 as well.
The drawn comparator then decides in 5.8 ns at 1.40 V at that corner, with an offset sigma of
about 1.7 mV at typical against 1.4 mV before (``comp_offset``, 20 copies, 2 samples). With the
pair alone and the supply held through the searches (4 samples, ss, -40 C, schematic
comparator), 1.40 V still left -9.7 to +0.9 mV, 1.43 V -1.6 to +2.0 mV and 1.50 V -1.6 to
+0.5 mV, so the searches now also wait for a supply-good level of the detector, 1.55 to 1.57 V at
that corner.

Supply-good level spread by the detector's mirror and the resistor corner
-------------------------------------------------------------------------

The first supply-good comparator copied the reset comparator: tok against the reference vr
through the same PMOS mirror at 1/2 um. Over 8 samples at ss and -40 C its level spread from
1.505 to 1.619 V. Stacking the NMOS devices in pairs did not narrow it, so the mirror dominated.
A mirror at 4/8 um narrowed it but released reset at 1.2 V at that corner, because the start-up
relies on the mirror's leakage, and a mirror at 1/8 um gave 1.53 to 1.57 V. The crossings then
showed the level at 1.61 to 1.66 V at ss, -40 C with low passives (``supply_good``, 8 samples),
above the lowest supply: vr is the Vgs of a diode fed through 3.3 Mohm, so the resistor corner
moves it by 5%. The supply-good comparator now compares tok with the Vgs of its own NMOS at
0.15 uA copied from the 100 uA bias diode, which no resistor sets. Its level is 1.55 to 1.57 V
at ss and -40 C with either passive corner and 1.43 to 1.44 V at ff and 85 C, and the detector
draws 1.55 uA at the fast corner, less than before (``supply_good``, 8 samples at each of eight
corners). The reset comparator's mirror went back to 1/2 um, because at 1/8 um the reset came
some 0.5 us later after a 200 ns ramp at the slow corners, and ready rose 8.65 us after the
ramp, against the 8.75 us at which the ``cal`` bench's power window opens.
