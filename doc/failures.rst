Design failures
===============

Each entry is a failure met while the first whole circuit was built at the typical corner,
with its cause and its fix. Figures come from schematic runs of ngspice at tt, 27 C.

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
5.01 Rin), which gives 4.00 to 4.02 dB at typical. At the slow corner the loop gain is lower
and the last step is 3.23 dB, which is still open.
