Pindra datasheet
================

Pindra is a differential line driver and variable-gain amplifier for the IF path of a radio on
SKY130. It drives a 100 ohm differential load through two on-chip 50 ohm series resistors, at a
closed-loop gain of 0, 4, 8 or 12 dB set by two pins, with at least 300 MHz of bandwidth at
0 dB. At every power-up it trims its own output offset with a 6-bit current DAC, searched by a
SAR state machine against a comparator on its outputs.

The amplifier is one nfet_01v8_lvt common-source pair with PMOS loads and a res_high_po tail,
followed by one LVT source follower per side. Each follower sits in its own p-well over deep
n-well with its body on its source. The feedback resistors close the loop from the follower
outputs to the pair's gates, so the loop holds one gain stage and one follower and nothing else
that costs phase. The gain setting names Rf/Rin, the gain from the input pins to the follower
outputs. The matched load sees 6 dB less.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 2 1 7

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - Differential input. The source sets the 0.9 V common mode and must carry no differential
       signal from reset until ready rises.
   * - loadp, loadn
     - out
     - To the 100 ohm differential load, through the on-chip 50 ohm series resistors. The
       output common mode is 0.55 V.
   * - ibias
     - in
     - 100 uA bias current into the chip.
   * - clk
     - in
     - 50 MHz clock for the calibration logic.
   * - gain0, gain1
     - in
     - Gain setting, read as gain1 gain0 (00 is 0 dB, 01 is 4 dB, 10 is 8 dB, 11 is 12 dB), applied
       once ready is high.
   * - pd
     - in
     - Power-down, high = down. A logic level with no pull of its own, so it must be driven low
       in operation. The codes are kept through it.
   * - cal_req
     - in
     - A rising edge asks for a new offset search and tuning once ready is high. Requests during
       a search, in power-down or during the wake are ignored.
   * - ready
     - out
     - High once the offset search and the tuning have finished, pd is low and the wake time
       has passed. It is the done flag of both searches.
   * - tune0 to tune5
     - out
     - Bank code for the bandpass section's tune pins, tune5 the MSB, found by the replica.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 3

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V, any ramp from 0 V (searches wait for the supply-good level)
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 0.87 to 0.95 V (0.9 V nominal), from 50 ohm a side
   * - Load
     - 100 ohm differential and 1 pF a side, after the on-chip 50 ohm resistors
   * - Output swing at the load
     - 300 mVppd at -40 dBc of HD3 or better at 1.62 V
   * - Bias current
     - 100 uA
   * - Clock
     - 50 MHz (simulated with 200 ps edges)

Power-up and calibration
------------------------

A power-on detector holds the logic in reset until the supply has passed its reset level and
the bias current is present. It compares a 7.3 Mohm divider with a reference of its own, so it
keeps watching the supply on 0.8 to 1.9 uA (``pd_current``) whether or not the chip is powered
down. The logic then waits 256 clocks (5.12 us) for the bias and the loops to settle.

The searches must not run until the supply can hold their result. At 1.62 V and below 1.5 V
the driver's PMOS loads leave saturation at the slow corner (ss, -40 C), and a search held at
1.40 V there left up to 9.7 mV of offset once the supply was final. So the detector has a second
output, supply_ok, which rises when the supply passes a supply-good level, and the searches
start only once supply_ok has been high for 16 clocks. The level compares a tap of the divider
with the Vgs of an NMOS at a current copied from the bias, so it follows the NMOS process and
neither the resistor corner nor the ramp. On a ramp of 10 mV/us (``supply_good``, 8 samples):

.. list-table::
   :header-rows: 1

   * - Level
     - typical
     - slow
     - slow_hot
     - fast
   * - Reset released (V)
     - 1.25 to 1.31
     - 1.31 to 1.38
     - 1.26 to 1.32
     - 1.22 to 1.25
   * - Supply good, rising (V)
     - 1.49 to 1.50
     - 1.55 to 1.57
     - 1.48 to 1.50
     - 1.43 to 1.44
   * - Supply good, falling (V)
     - 1.47 to 1.48
     - 1.53 to 1.55
     - 1.46 to 1.47
     - 1.41 to 1.42

These figures are from schematic runs of the detector alone at the development commit that set
its tap. At ss and -40 C with low passives the level reads 1.55 to 1.57 V as well, and every
of the eleven corners and crossings of ``make crossings`` the level stays between 1.42 and
1.57 V, under the lowest supply of 1.62 V.
Any supply ramp is supported, from 200 ns to a board's 10 ms. On a fast ramp the count of 16
clocks runs during the power-up wait and adds nothing, and on a slow one the searches start
16 clocks after the supply passes the level. The ``low_supply`` bench shows the worst case: the
supply stalls at 1.40 V through the wait, then rises at 25 mV/us, so the searches run within
some 30 mV of the level, and the offset is read once the supply is final.

A supply that stalls below the level keeps ready low, with the codes at 100000 and the
comparators stopped, for as long as it stalls. A sag below the level and above the reset level
drops ready within about a microsecond (the detector's lag at 0.2 uA), keeps the logic out of
reset and the codes at the pins, and runs both searches again 16 clocks after the supply is
back above the level. A sag below the reset level resets the logic, and the power-up runs again
from the start. In power-down supply_ok reads high, so a sag while down is seen only by the reset.

The offset search comes first. The logic selects the 0 dB tap whatever the gain pins say,
shorts the summing nodes and enables the comparator. With the summing nodes shorted the
amplifier runs open loop on its own offset, and the comparator reads the follower outputs once
a clock. Each of the six bits is set, given three clocks to settle and kept or cleared on the
fourth. A half unit of the DAC is on during the search, so the result rounds to the nearest
code. The search takes 28 clocks.

The tuning follows, in 74 clocks. The replica ``pindra_tune`` holds 5.246 units of the bandpass
section's R and a copy of its C with a bank of its own. A current from the bias line runs
through the resistor to make a reference and into the capacitor for exactly two clock periods,
so the capacitor reaches the reference when k R C is 40 ns. The replica's comparator then
decides, and the logic runs a 6-bit SAR on the replica's bank. It runs twice, the second time
with the comparator's inputs and the two mirror outputs swapped, and takes the rounded mean of
the two codes, so the comparator's offset and the mirror's mismatch cancel. The tune pins carry
the result. The short and the comparator are released, the gain pins take over the tap and
ready rises. After a 200 ns supply ramp that is 7.55 to 8.17 us from the start of the ramp over
the four corners (``modes``). The codes hold until the next power-up or request.

.. image:: calibration_typical.png

The calibration transient above is the ``cal`` run at typical of the run named under Results,
with the drawn blocks extracted. The
supply ramps in 200 ns, the gain pins ask for 12 dB through power-up and 0 dB once ready is
high, and a 20 MHz tone starts at 9.6 us.

The search can only null what it sees with the summing nodes shorted. Any mismatch of the
feedback resistors' ratio is outside the loop: the common-mode current from the 0.9 V input to
the 0.55 V outputs then adds an offset that calibration cannot see. The model gives it about
0.23 mV of sigma at the load at the slow corner, about one code, which is why a calibrated
sample can land one or two codes from the code that would null it in closed loop. The
comparator's own offset is divided by the open-loop gain during calibration (14 to 24 over the
corners) and adds 0.07 to 0.10 mV of sigma at the load (model runs of the same CI run).

Power-down
----------

With pd high the logic first masks the detector's bias-good leg and one clock later asserts its
own power-down line. That line cuts the bias mirror and ties vbn to vss, ties the PMOS load
gates to vdd and the gain nodes to vss, and ties the bias pin to vdd, so the pair, loads,
followers, sinks, error amplifier, DAC, comparator and replica carry no current and the bias
source has no voltage left to drive. The logic stays powered and keeps the trim and tune codes,
the detector keeps watching the supply, and ready is low. When pd falls the logic restores the
bias, holds the mask for 36 clocks (720 ns) while vbn recovers from 0 V (about 450 ns at
typical), and raises ready 44 clocks after the bias returns, without a new search.

.. list-table::
   :header-rows: 1
   :widths: 5 3 4

   * - Figure
     - Value
     - Bench
   * - pd logic level
     - high = down, no default
     - the pin must be driven
   * - Supply current in power-down
     - 1.35 uA at typical, 1.06 uA at slow, 1.09 uA at slow_hot, 4.36 uA at fast
     - ``modes``, average over the second microsecond of a 2 us pd pulse
   * - ready after pd falls
     - 0.93 us after pd falls
     - ``modes``
   * - Trim and tune codes across pd
     - unchanged at every corner
     - ``modes``
   * - Offset at the load after the wake
     - -0.35 to +0.11 mV, as before pd
     - ``modes``
   * - Differential output impedance while down, 20 MHz
     - 2.88 to 8.25 kohm
     - ``zout_pd``
   * - Detector current, active and in power-down
     - 0.83 to 1.48 uA
     - ``pd_current``

A pd pulse shorter than two clocks still holds the bias off for one clock. pd during the
power-up wait restarts the wait after the wake, and pd during a search aborts it, so both
searches run again after the wake and ready stays low until they end.

Recalibration on request
------------------------

A rising edge on cal_req, synchronised by two flops, reruns the offset search with the 0 dB tap
forced and then the tuning, and ready is low until both end, 2.07 us after the edge
(``recal``). The input must carry no differential signal meanwhile, as at power-up. The searches
are needed because both codes drift with temperature: res_high_po rises about 0.5e-3 per kelvin
and MIM does not move, so f0 falls with the bank code held.

The ``recal`` bench runs at the slow corner. The chip calibrates and tunes at -40 C, then the
codes found are held at 85 C, then the chip powers up at 85 C and a request reruns both
searches. At -40 C the chip found trim code 33 and tune code 7, with -0.35 mV at the load. Held at 85 C, those codes give -0.34 mV and f0 of 18.86 MHz, 5.7% off. After the request at 85 C the codes are 32 and 3, the offset -0.12 mV and f0 19.93 MHz (0.34% off). These runs have no mismatch, so the offsets are the design's own, not a sample's.

Which codes survive what:

.. list-table::
   :header-rows: 1
   :widths: 4 3 3

   * - Event
     - Trim code
     - Tune code
   * - Gain change
     - kept
     - kept
   * - pd pulse
     - kept
     - kept
   * - cal_req
     - searched again
     - searched again
   * - Supply dip below the detector's falling trip (1.07 to 1.20 V), or a power cycle
     - reset to 100000 and searched again
     - reset to 100000 and searched again

Model
-----

``model/pindra_model.py`` describes the driver per side of its differential half circuit.
The closed-loop gain at each setting is

.. code-block:: text

   G(f) = -(Yin / Yf) * T / (1 + T),   T = A(f) beta(f),   beta = Yf / (Yin + Yf + Ysum)
   A(f) = (gm1 - j w Cm) / (G1 + j w C1) * Af0 / (1 + j f / fpf)
   Ysum = j w (Cg + Cm (1 + A1)) + Gn + Gstring(f) + j w Cn
   Yf   = 1 / (R (1 + j w tau))

The open loop is the pair's gm1 into the gain node's conductance G1 and capacitance C1, with the
gate-drain capacitance Cm feeding forward, followed by the follower's gain Af0 and its pole fpf
with its real load. The summing node carries the pair's gate (Cg and the Miller part of Cm), and
the network's own conductance and capacitance. Yf is the selected Rf with its tap switch, whose
poly capacitance delays it by tau and adds a conductance that grows as f squared. The load
transfer comes from the series resistance and the load capacitance. The ``model`` bench
(``model/model_bench.py``, with its decks in ``model/decks/``) reads gm1 from the operating
point and every other parameter from one probe at 20 MHz of the core opened at its summing
nodes, of the network alone and of the load, then simulates the whole circuit at 100 MHz at each
setting and prints the difference from the model as ``gain_error_db``. The sampled open loop
and admittances of the whole sweep are kept beside it as a printed cross-check. The model also
predicts the -3 dB bandwidth at each setting, given under Typical characteristics beside the
``ac`` bench's. It gives the offset before trim from the Pelgrom coefficients of the pair and
loads, the offset after trim from the DAC's step, the half unit, the comparator's offset over
the calibration gain and the feedback network's ratio mismatch, and the thermal noise at each
setting.

Records too long for the transistors come from the model. The calibration yield at the slow
corner is the share of 20,000 fixed-seed draws of the model in which the trimmed offset at the
load stays within 3 mV and the code stays off both ends.

Calibration logic
-----------------

``pindra_ctrl`` has a self-checking testbench (``tb/pindra_ctrl_tb.sv``) around behavioural
models of the offset loop (an input offset, the DAC with its half unit, 60 ns of settling and a
comparator with its own offset) and of the replica (a target code and a comparator offset of
either sign). A cycle model predicts every output after every clock edge. In one fixed-seed run
of 1,602 offset searches, 1,437 tunings, 725 power-downs and 1,436 requests acted on it checks the final codes against the models' best codes, the power-up wait, the
0 dB tap forced during the searches, the two tuning passes and their mean, the mask's timing
around both edges of pd, that no analog output is active while powered down, that the codes
never change across pd, ready at most 1 us after pd falls, requests during operation, during
each search, in power-down and during the wake, gain changes during each, and resets in the
middle of each step. It fails if any step of the power-up, either search or the wake went
without a pd and a request. An Icarus test starts the logic from unknown state and counts
unknown outputs after reset. The stock OpenROAD flow places and routes it on sky130_fd_sc_hd
with both Liberty corners (ss at -40 C and 1.60 V, ff at 100 C and 1.95 V), a 5% derate and the
50 MHz clock.

Typical characteristics
-----------------------

Every figure in this section comes from the benches named beside it, in the run of
``signoff run signoff/pindra.toml`` named under Results, with the drawn blocks extracted and
pindra_cmfb, pindra_bias and pindra_por as their schematics. Corners are typical (tt, 1.8 V,
27 C), slow (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 85 C) and fast (ff, 1.98 V, 85 C).

Closed-loop -3 dB bandwidth into the matched load at each setting (``ac``), with the model's
prediction from its physical open loop at 0 dB (``model``):

.. list-table::
   :header-rows: 1

   * - Setting
     - typical
     - slow
     - slow_hot
     - fast
   * - 0 dB (MHz)
     - 560
     - 469
     - 450
     - 627
   * - 0 dB, model (MHz)
     - 569
     - 479
     - 462
     - 640
   * - 4 dB (MHz)
     - 425
     - 370
     - 342
     - 466
   * - 8 dB (MHz)
     - 310
     - 277
     - 251
     - 334
   * - 12 dB (MHz)
     - 214
     - 195
     - 176
     - 228

The model reads 1.6 to 2.7% above the transistors at every corner.

Differential output impedance at the load pins and return loss against 100 ohm (``zout``, 0 dB,
trim at mid code, input terminated in its 50 ohm source, load removed). The return loss falls
steadily with frequency, so it is lowest at 300 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_hot
     - fast
   * - abs(Zdiff) at 20 MHz (ohm)
     - 101.9
     - 112.8
     - 119.4
     - 90.1
   * - Return loss at 20 MHz (dB)
     - 39.5
     - 24.4
     - 21.1
     - 25.6
   * - Return loss at 300 MHz (dB)
     - 20.0
     - 17.2
     - 14.5
     - 20.5

.. image:: output_impedance.png

Loop phase margin and crossover at 0 dB (Middlebrook at the pair's gates) with the nominal load
of 100 ohm and 1 pF a side (``loop``), with the load removed (``loop_unloaded``) and with
100 ohm and 5 pF a side (``loop_cload``). With the load removed the followers drive nothing,
so the loop gain rises by about 1 dB and the margin falls by about 3 deg.

.. list-table::
   :header-rows: 1

   * - Load
     - typical
     - slow
     - slow_hot
     - fast
   * - 100 ohm, 1 pF (deg at MHz)
     - 60.4 at 330
     - 60.5 at 272
     - 61.7 at 259
     - 62.3 at 369
   * - none (deg at MHz)
     - 57.4 at 363
     - 57.9 at 296
     - 58.3 at 287
     - 58.8 at 414
   * - 100 ohm, 5 pF (deg at MHz)
     - 59.4 at 328
     - 59.7 at 272
     - 60.9 at 258
     - 60.9 at 365

Supply dip (``dip``): after calibration the supply falls to 1.0 V in 200 ns, stays there 2 us
and returns in 200 ns. The power-on detector resets the logic, and the whole power-up sequence
runs again (the 256-clock wait, the offset search and both tuning passes), so ready rises as long
after the supply is back as it does after a power-up. In the clean-clone CI run of commit
0008e87 (transistors and logic, drawn blocks extracted) ready rose 7.28 us (typical), 7.40 us
(slow), 7.42 us (slow_hot) and 7.22 us (fast) after the supply was back.
The trimmed offset after the dip is the offset before it within 0.02 uV at every corner, with
the same code. These runs hold no mismatch sample.

Gain at 20 MHz and the 0 dB bandwidth at the typical process against temperature and supply,
from ``make trends``, which runs ``ac`` over -40, 27 and 85 C at 1.8 V and over 1.62, 1.8 and
1.98 V at 27 C (outside CI, recorded in ``doc/trends.csv``):

.. image:: trends.png

Distortion at every setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop suppresses the stage's distortion by its loop gain, and the 12 dB setting has a quarter
of the 0 dB feedback, so distortion is worst there. HD3 of a 20 MHz tone at 300 mVppd at the
load and 1.62 V is held to the specification's -40 dBc at every setting (``hd3`` at 0 dB,
``hd3_gain`` at 4, 8 and 12 dB). Two tones at 19 and 21 MHz, 300 mVppd composite at the load and
1.62 V, give the IMD3 and the output intercept below (``imd3``, a 1 us coherent record). IMD3 is
the worse of the 17 and 23 MHz products against the weaker tone, and OIP3 is referred to one
tone's power in the 100 ohm differential load. These figures are from development runs of the
benches at the four corners at commit 9052c67, and the Results table holds those of the run it
names.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_hot
     - fast
   * - HD3, 4 dB (dBc)
     - -52.7
     - -49.2
     - -46.9
     - -56.7
   * - HD3, 8 dB (dBc)
     - -48.7
     - -44.9
     - -44.4
     - -51.8
   * - HD3, 12 dB (dBc)
     - -46.2
     - -43.3
     - -42.8
     - -48.4
   * - IMD3, 0 dB (dBc)
     - -70.2
     - -68.7
     - -53.9
     - -77.3
   * - OIP3, 0 dB (dBm)
     - 19.7
     - 18.8
     - 11.5
     - 23.2
   * - IMD3, 12 dB (dBc)
     - -46.2
     - -42.3
     - -40.8
     - -49.9
   * - OIP3, 12 dB (dBm)
     - 7.7
     - 5.8
     - 5.0
     - 9.6

Gain changes
~~~~~~~~~~~~

A gain change from 0 to 12 dB with a DC input (37.5 mV at the load at 0 dB) overshoots and
then settles with the common-mode loop (``gain_step``, same runs). The 12 dB setting needs the
load gates a few mV lower than 0 dB does, and the error amplifier in pindra_cmfb moves them with
a crossover near 6 MHz at slow_hot, so the differential output creeps in with a time constant
near 21 ns. Widening pindra_cmfb four times cut the settling at slow_hot from 53 to 22 ns but
left the overshoot, which forms in the first 5 ns, so it was not done.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - slow_hot
     - fast
   * - Overshoot, 0 to 12 dB
     - 5.4%
     - 15.2%
     - 9.8%
     - 3.2%
   * - Settling to 1%, 0 to 12 dB
     - 5.4 ns
     - 40.1 ns
     - 53.1 ns
     - 4.5 ns

These figures are from the analog assembly with its sel lines switched by ideal edges. In the
chip the logic's buffer raises the heavily loaded sel0 line more slowly than sel3 falls, so on a
change to 0 dB the loop is open for about a nanosecond, and that change overshoots and settles
well beyond the figures that the same bench gives with ideal edges.

Input common-mode range
~~~~~~~~~~~~~~~~~~~~~~~

The output common-mode reference is 0.611 of the input common mode, so the output common mode
follows the stage before Pindra at about 0.59 V/V of the source's common mode. ``make input-cm``
runs ``ac``, ``hd3`` and ``cal`` at 0.85, 0.9 and 0.95 V of source common mode at the four
corners, one nominal draw each, and writes ``doc/input_cm.csv`` (commit ad08f6e, before the
supply-good level and the comparator's LVT pair). Every row holds from 0.870 to 0.949 V. Both
ends are set by the output common-mode row (525 to 575 mV), at fast for the low end and at slow
for the high end. Bandwidth, steps, HD3, gain and trimmed offset hold over the whole sweep. The
0 dB bandwidth is lowest at slow and 0.85 V (377 MHz), and the gain into the load is lowest at
slow_hot and 0.95 V (-6.93 dB against -7 dB).

Operating point
~~~~~~~~~~~~~~~

Vds - Vdsat and gm/ID of every device of pindra_amp (extracted) and pindra_cmfb (schematic) at
0 dB with the trim at mid code, from the ``op`` bench. Magnitudes are given, so a PMOS reads
like an NMOS. The tail switch that is on at 0 dB works in triode by design and the other two
are off. The row ``saturation_margin`` holds the smallest margin of every other device at 0 mV
or more.

.. op start

.. Generated by scripts/op_table.py from /tmp/pindra-ci/build/signoff/pindra/spec/op. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Vds - Vdsat (mV), typical
     - Vds - Vdsat (mV), slow
     - Vds - Vdsat (mV), slow_hot
     - Vds - Vdsat (mV), fast
     - gm/ID (1/V), typical
     - gm/ID (1/V), slow
     - gm/ID (1/V), slow_hot
     - gm/ID (1/V), fast
   * - pindra_amp
     - pair_p
     - 966
     - 1126
     - 989
     - 776
     - 18.3
     - 22.8
     - 16.4
     - 15.4
   * - pindra_amp
     - pair_n
     - 967
     - 1126
     - 989
     - 776
     - 18.3
     - 22.8
     - 16.4
     - 15.3
   * - pindra_amp
     - load_p
     - 394
     - 196
     - 153
     - 625
     - 7.1
     - 10.0
     - 6.6
     - 5.5
   * - pindra_amp
     - load_n
     - 393
     - 196
     - 153
     - 625
     - 7.1
     - 10.0
     - 6.6
     - 5.5
   * - pindra_amp
     - follower_p
     - 1152
     - 998
     - 949
     - 1312
     - 17.6
     - 20.8
     - 14.9
     - 15.2
   * - pindra_amp
     - follower_n
     - 1152
     - 998
     - 949
     - 1312
     - 17.6
     - 20.8
     - 14.9
     - 15.2
   * - pindra_amp
     - sink_p
     - 339
     - 384
     - 298
     - 302
     - 7.3
     - 8.7
     - 6.4
     - 6.6
   * - pindra_amp
     - sink_n
     - 339
     - 384
     - 298
     - 302
     - 7.3
     - 8.7
     - 6.4
     - 6.6
   * - pindra_amp
     - tail_switch0
     - -334
     - -252
     - -354
     - -452
     - 0.5
     - 0.8
     - 0.8
     - 0.2
   * - pindra_amp
     - tail_switch1
     - off
     - off
     - off
     - off
     - off
     - off
     - off
     - off
   * - pindra_amp
     - tail_switch2
     - off
     - off
     - off
     - off
     - off
     - off
     - off
     - off
   * - pindra_cmfb
     - tail_sink
     - 886
     - 582
     - 674
     - 1185
     - 6.7
     - 8.0
     - 5.9
     - 5.9
   * - pindra_cmfb
     - tail_diode
     - 471
     - 688
     - 451
     - 274
     - 8.7
     - 10.9
     - 8.2
     - 7.5
   * - pindra_cmfb
     - tail
     - 284
     - 44
     - 124
     - 526
     - 8.8
     - 10.7
     - 8.2
     - 7.5
   * - pindra_cmfb
     - pair_sense
     - 340
     - 470
     - 296
     - 220
     - 9.6
     - 12.0
     - 8.8
     - 8.2
   * - pindra_cmfb
     - pair_reference
     - 340
     - 470
     - 296
     - 221
     - 9.6
     - 12.0
     - 8.8
     - 8.2
   * - pindra_cmfb
     - diode_sense
     - 603
     - 672
     - 574
     - 543
     - 9.5
     - 12.1
     - 8.6
     - 8.2
   * - pindra_cmfb
     - diode_reference
     - 603
     - 673
     - 574
     - 543
     - 9.5
     - 12.1
     - 8.6
     - 8.3
   * - pindra_cmfb
     - output_sink
     - 875
     - 617
     - 675
     - 1123
     - 9.5
     - 12.1
     - 8.6
     - 8.2
   * - pindra_cmfb
     - mirror_sink
     - 867
     - 593
     - 673
     - 1144
     - 9.5
     - 12.1
     - 8.6
     - 8.2
   * - pindra_cmfb
     - mirror_diode
     - 482
     - 697
     - 458
     - 284
     - 6.5
     - 8.5
     - 6.2
     - 5.4
   * - pindra_cmfb
     - output_source
     - 475
     - 673
     - 456
     - 304
     - 6.5
     - 8.5
     - 6.2
     - 5.4

.. op end

Results
-------

The table gives every row of the specification at every corner from
``signoff run signoff/pindra.toml``, the run that CI makes, here on a clean clone of commit
caf67c7. Transistor rows simulate the whole circuit with the drawn blocks (pindra_amp,
pindra_fbnet, pindra_trim, pindra_comp and pindra_rser) extracted from their layouts
(capacitance only), pindra_cmfb, pindra_bias and pindra_por as their schematics, and the logic
in the loop where it acts. A cell with a range holds
mismatch samples, temperatures or gain settings, and a dash marks a corner at which the row is
not stated. Model rows come from the Python model
(``model/pindra_model.py``), whose parameters come from block runs at the same corner, and
logic rows from the RTL and the routed netlist, which no transistor corner bears on.

.. results start

.. Generated by scripts/datasheet_table.py from /tmp/pindra-ci/build/signoff/pindra/spec/values.csv of
   signoff run signoff/pindra.toml. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - slow_hot
     - fast
     - Worst margin
     - Source
   * - function_typical
     - -6.5 to -5.5 dB
     - -5.802
     - -
     - -
     - -
     - 0.3022 at typical
     - transistors, drawn blocks extracted
   * - function
     - -7 to -5 dB
     - -5.802
     - -6.486
     - -6.704
     - -5.293
     - 0.2931 at fast
     - transistors, drawn blocks extracted
   * - bandwidth
     - at least 300 MHz
     - 561.1
     - 469.2
     - 450.6
     - 628.5
     - 150.6 at slow_hot
     - transistors, drawn blocks extracted
   * - phase_margin
     - at least 50 deg
     - 60.37
     - 60.47
     - 61.74
     - 62.27
     - 10.37 at typical
     - transistors, drawn blocks extracted
   * - gain_step
     - 3.5 to 4.5 dB
     - 4.022 to 4.107
     - 4.012 to 4.089
     - 3.941 to 3.97
     - 3.963 to 3.99
     - 0.3932 at typical
     - transistors, drawn blocks extracted
   * - hd3
     - at most -40 dBc
     - -64.66
     - -57.37
     - -52.94
     - -65.2
     - 12.94 at slow_hot vdd=1.62
     - transistors, drawn blocks extracted
   * - offset_trimmed
     - -3 to 3 mV
     - -
     - -0.436 to 0.2406
     - -
     - -
     - 2.564 at slow temp=85 vdd=1.62 sample 3
     - transistors, drawn blocks extracted
   * - trim_code_margin
     - at least 1 codes
     - -
     - 25 to 31
     - -
     - -
     - 24 at slow temp=-40 vdd=1.62 sample 2
     - transistors, drawn blocks extracted
   * - power
     - at most 28 mW
     - 22.37 to 23.03
     - -
     - -
     - -
     - 4.969 at typical
     - transistors, drawn blocks extracted
   * - cm_phase_margin
     - at least 45 deg
     - 81.74
     - 82.83
     - 86.01
     - 82.17
     - 36.74 at typical
     - transistors, drawn blocks extracted
   * - startup
     - at most 1000 ns
     - 0
     - 0
     - 0
     - 0
     - 1000 at typical
     - transistors, drawn blocks extracted
   * - model_agreement
     - at most 0.5 dB
     - 0.0042 to 0.019
     - 0.0055 to 0.0381
     - 0.0052 to 0.0411
     - 0.0011 to 0.0129
     - 0.4589 at slow_hot
     - model, from block runs at the corner
   * - cal_yield (stretch)
     - at least 99.5 %
     - -
     - 100
     - -
     - -
     - 0.5 at slow
     - model, from block runs at the corner
   * - noise_figure (stretch)
     - at most 16 dB
     - 14.1
     - 13.43
     - 15.57
     - 14.35
     - 0.4346 at slow_hot
     - transistors, drawn blocks extracted
   * - logic_bench
     - at most 0
     - 0
     - -
     - -
     - -
     - 0 at typical
     - RTL, Icarus
   * - logic_reset
     - at most 0
     - 0
     - -
     - -
     - -
     - 0 at typical
     - RTL, Icarus
   * - logic_setup_slack
     - at least 0 ns
     - 3.59
     - -
     - -
     - -
     - 3.59 at typical
     - routed logic, OpenROAD
   * - logic_hold_slack
     - at least 0 ns
     - 0.1192
     - -
     - -
     - -
     - 0.1192 at typical
     - routed logic, OpenROAD
   * - logic_route_violations
     - at most 0
     - 0
     - -
     - -
     - -
     - 0 at typical
     - routed logic, OpenROAD
   * - return_loss
     - at least 20 dB
     - 39.57
     - 24.38
     - 21.06
     - 25.62
     - 1.061 at slow_hot
     - transistors, drawn blocks extracted
   * - phase_margin_unloaded
     - at least 45 deg
     - 57.46
     - 57.98
     - 58.34
     - 58.83
     - 12.46 at typical
     - transistors, drawn blocks extracted
   * - phase_margin_cload
     - at least 45 deg
     - 59.35
     - 59.75
     - 60.9
     - 60.9
     - 14.35 at typical
     - transistors, drawn blocks extracted
   * - offset_after_dip
     - -3 to 3 mV
     - 0.1095
     - -0.3499
     - -0.1155
     - 0.1042
     - 2.65 at slow
     - transistors, drawn blocks extracted
   * - pd_supply_current
     - at most 10 uA
     - 1.347
     - -
     - -
     - -
     - 8.653 at typical
     - transistors, drawn blocks extracted
   * - pd_wake
     - at most 1 us
     - 0.9304
     - 0.9305
     - 0.9305
     - 0.9304
     - 0.06951 at slow_hot
     - transistors, drawn blocks extracted
   * - pd_codes_kept
     - at most 0 codes
     - 0
     - 0
     - 0
     - 0
     - 0 at typical
     - transistors, drawn blocks extracted
   * - pd_offset
     - -3 to 3 mV
     - 0.1095
     - -0.3501
     - -0.1155
     - 0.1042
     - 2.65 at slow
     - transistors, drawn blocks extracted
   * - pd_output_impedance
     - at least 1000 ohm
     - 3316
     - 8254
     - 6587
     - 2883
     - 1883 at fast
     - transistors, drawn blocks extracted
   * - por_current_pd
     - at most 2 uA
     - 1.124
     - 0.8702
     - 0.8344
     - 1.48
     - 0.5204 at fast
     - transistors, drawn blocks extracted
   * - por_current_active
     - at most 2 uA
     - 1.149
     - 0.8875
     - 0.8505
     - 1.481
     - 0.5189 at fast
     - transistors, drawn blocks extracted
   * - recal_offset
     - -3 to 3 mV
     - -
     - -0.1155
     - -
     - -
     - 2.885 at slow
     - transistors, drawn blocks extracted
   * - recal_f0
     - at most 3 %
     - -
     - 0.3401
     - -
     - -
     - 2.66 at slow
     - transistors, drawn blocks extracted
   * - saturation_margin
     - at least 0 mV
     - 283.9
     - 44.3
     - 123.8
     - 220.4
     - 44.3 at slow
     - transistors, drawn blocks extracted
   * - offset_after_slow_ramp
     - -3 to 3 mV
     - -
     - -0.2424 to -0.001425
     - -
     - -
     - 2.758 at slow sample 1
     - transistors, drawn blocks extracted
   * - output_common_mode
     - 525 to 575 mV
     - 544.5
     - 545.5
     - 545.3
     - 543
     - 18.02 at fast
     - transistors, drawn blocks extracted
   * - offset_untrimmed (stretch)
     - none, printed for the record
     - -
     - -1.627 to 0.8006
     - -
     - -
     - no limit
     - transistors, drawn blocks extracted
   * - bpf_f0
     - at most 3 %
     - 0.1465
     - 0.6242
     - 0.3401
     - 0.3669
     - 2.376 at slow
     - transistors, drawn blocks extracted
   * - bpf_q
     - 1.8 to 2.2
     - 2.035
     - 2.071
     - 1.94
     - 1.869
     - 0.069 at fast
     - transistors, drawn blocks extracted
   * - bpf_gain
     - -0.5 to 0.5 dB
     - 0.3084
     - 0.4352
     - -0.1782
     - -0.4552
     - 0.04481 at fast
     - transistors, drawn blocks extracted
   * - bpf_code_margin
     - at least 1 codes
     - 26
     - 6
     - 3
     - 9
     - 2 at slow_hot
     - transistors, drawn blocks extracted
   * - bpf_hd3
     - at most -40 dBc
     - -54.39
     - -52.31
     - -48.67
     - -56.76
     - 8.673 at slow_hot vdd=1.62
     - transistors, drawn blocks extracted
   * - self_tune_f0
     - at most 3 %
     - 0.1465
     - 0.708
     - 0.3401
     - 0.3669
     - 2.292 at slow
     - transistors, drawn blocks extracted
   * - self_tune_code_margin
     - at least 1 codes
     - 26
     - 7
     - 3
     - 9
     - 2 at slow_hot
     - transistors, drawn blocks extracted
   * - self_tune_code_gap
     - -2 to 2 codes
     - 0
     - 1
     - 0
     - 0
     - 1 at slow
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_a0
     - at least 45 deg
     - 89.14
     - 92.9
     - 91.42
     - 88.62
     - 43.62 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_a63
     - at least 45 deg
     - 82.5
     - 86.32
     - 84.76
     - 81.2
     - 36.2 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_b0
     - at least 45 deg
     - 86.49
     - 91.09
     - 88.7
     - 84.87
     - 39.87 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_b63
     - at least 45 deg
     - 80.22
     - 85.11
     - 82.56
     - 77.69
     - 32.69 at fast
     - transistors, drawn blocks extracted
   * - bpf_cm_phase_margin_a0
     - at least 45 deg
     - 96.54
     - 98.33
     - 98.75
     - 96.26
     - 51.26 at fast
     - transistors, drawn blocks extracted
   * - bpf_cm_phase_margin_a63
     - at least 45 deg
     - 91.02
     - 92.84
     - 93.08
     - 90.19
     - 45.19 at fast
     - transistors, drawn blocks extracted
   * - bpf_cm_phase_margin_b0
     - at least 45 deg
     - 96.4
     - 97.47
     - 98.16
     - 96.57
     - 51.4 at typical
     - transistors, drawn blocks extracted
   * - bpf_cm_phase_margin_b63
     - at least 45 deg
     - 91.91
     - 93
     - 93.58
     - 91.59
     - 46.59 at fast
     - transistors, drawn blocks extracted
   * - bpf_power
     - at most 45 mW
     - 44.62
     - -
     - -
     - -
     - 0.3788 at typical
     - transistors, drawn blocks extracted
   * - bpf_output_common_mode
     - 525 to 575 mV
     - 547.8
     - 548.4
     - 548.3
     - 546.7
     - 21.73 at fast
     - transistors, drawn blocks extracted
   * - bpf_noise_figure (stretch)
     - none, printed for the record
     - 28.16
     - 27.07
     - 29.11
     - 29.31
     - no limit
     - transistors, drawn blocks extracted

.. results end

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V,
85 C) and fast (ff, 1.98 V, 85 C), with resistors and capacitors high at the slow corners and
low at fast. The trimmed offset and the code margin are judged at the slow corner at 1.62 V, at
-40 C and at 85 C, over 8 fixed-seed mismatch samples each. HD3 is judged at 1.62 V at every
corner. Power is judged at typical only, after calibration, at every gain setting, and includes the
100 uA bias current, which the bench draws from vdd. The noise
figure and the calibration yield are stretch rows, printed and gating nothing.

Bandpass section
----------------

``pindra_bpf`` is a two-pole bandpass at 20 MHz made of two copies of the amplifier core in a
two-integrator loop (amp A lossy, amp B lossless, R3 crossed back to amp A), with a 6-bit
capacitor bank in each integrator that the code ``tune0`` to ``tune5`` switches. Each step is
0.0112 C over a fixed 0.695 C, so codes 3 to 62 cover the four corners and every crossing of the
specification's ranges. Both amplifiers invert their common mode through their resistor tails,
so the path through R2 and R3 closes a positive common-mode loop. Each summing node therefore
returns to both outputs of its own amplifier through two equal resistors, 1.5 mS a node, which
cancel for the differential signal and give each amplifier a local common-mode loop. The summing
nodes are fed from vdd to 0.72 V. In Pindra the replica tunes the section (see Power-up and
calibration). The ``bpf_tune`` bench searches the code at each corner for comparison.

.. list-table::
   :header-rows: 1

   * - Row (project's own)
     - typical
     - slow
     - slow_hot
     - fast
     - Limit
   * - Code found (model's code)
     - 26 (26)
     - 6 (8)
     - 3 (3)
     - 54 (53)
     - at least 1 from either end
   * - f0 at the code found
     - 20.029 MHz
     - 20.125 MHz
     - 19.932 MHz
     - 19.927 MHz
     - within 3% of 20 MHz
   * - Q
     - 2.03
     - 2.07
     - 1.94
     - 1.87
     - 1.8 to 2.2
   * - Gain at f0, pins to follower outputs
     - +0.31 dB
     - +0.44 dB
     - -0.18 dB
     - -0.46 dB
     - -0.5 to 0.5 dB
   * - Amp A loop phase margin, code 0 / 63
     - 89.1 / 82.5 deg
     - 92.9 / 86.3 deg
     - 91.4 / 84.8 deg
     - 88.6 / 81.2 deg
     - at least 45 deg
   * - Amp B loop phase margin, code 0 / 63
     - 86.5 / 80.2 deg
     - 91.1 / 85.1 deg
     - 88.7 / 82.6 deg
     - 84.9 / 77.7 deg
     - at least 45 deg
   * - Amp A common-mode margin, code 0 / 63
     - 96.5 / 91.0 deg
     - 98.3 / 92.8 deg
     - 98.7 / 93.1 deg
     - 96.3 / 90.2 deg
     - at least 45 deg
   * - Amp B common-mode margin, code 0 / 63
     - 96.4 / 91.9 deg
     - 97.5 / 93.0 deg
     - 98.2 / 93.6 deg
     - 96.6 / 91.6 deg
     - at least 45 deg
   * - HD3, 20 MHz, 300 mVppd at the load, 1.62 V
     - -54.4 dBc
     - -52.3 dBc
     - -48.7 dBc
     - -56.8 dBc
     - at most -40 dBc
   * - Output common mode
     - 547.8 mV
     - 548.4 mV
     - 548.3 mV
     - 546.7 mV
     - 525 to 575 mV
   * - Supply power at 1.8 V
     - 44.62 mW
     - 
     - 
     - 
     - at most 45 mW, typical
   * - Noise figure at 20 MHz, 100 ohm source (stretch)
     - 28.2 dB
     - 27.1 dB
     - 29.1 dB
     - 29.3 dB
     - printed
   * - f0 at codes 0 / 32 / 63 (printed)
     - 27.6 / 18.8 / 14.4 MHz
     - 21.9 / 14.9 / 11.4 MHz
     - 20.8 / 14.1 / 10.8 MHz
     - 35.0 / 24.2 / 18.6 MHz
     - 
   * - f0 at -40 C / 85 C, code held (printed)
     - 20.58 / 19.37 MHz (-5.9%)
     - 20.12 / 19.12 MHz (-5.0%)
     - 20.97 / 19.93 MHz (-4.9%)
     - 21.26 / 19.93 MHz (-6.3%)
     - 

From the clean-clone run of caf67c7.

.. image:: bpf_response.png

Response from the input pins to amp A's follower outputs at the code found at each corner,
``bpf_tune`` runs of the run named under Results, pindra_amp and pindra_rser extracted, the
network as its schematic.

Plots
-----

Every plot is drawn by ``scripts/plots.py`` (``make plots``) from the runs named in its title.

.. image:: closed_loop.png

Closed-loop response into the matched load at the four settings, ``ac`` at each corner.

.. image:: loop_gain.png

Loop gain at 0 dB (Middlebrook, injected in antiphase on both sides), ``loop`` at each corner.

.. image:: hd3_spectrum.png

Spectrum at the load for a 20 MHz tone of 300 mVppd at 1.62 V, ``hd3`` at each corner.

.. image:: offset_trim.png

Offset at the load before and after calibration over the mismatch samples of the trimmed-offset
row, ``cal`` at the slow corner at -40 C and at 85 C, from the run of caf67c7 with the drawn
blocks extracted.

.. image:: noise_figure.png

Noise figure at 12 dB against a 100 ohm differential source, from ``.noise`` in ``noise`` at each
corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the
figure is the small-signal noise of the calibrated amplifier with the logic stopped.

.. image:: noise_breakdown.png

Contributions to the output noise at 50 MHz at 12 dB, by block. The input resistors make most
of it, so a lower noise figure needs a lower Rin and a lower-impedance feedback string.

Layout
------

Every block whose matching sets a figure is drawn, and the system benches simulate each one as
Magic extracts it (capacitance only). Each passes DRC in KLayout and in Magic (antenna rules
are not run) and matches its schematic in netgen, in its own configuration
``signoff/<block>.toml``, which also holds its own row.

.. list-table::
   :header-rows: 1
   :widths: 2 2 6

   * - Block
     - Cell (um)
     - Own row, extracted, at the four corners
   * - pindra_amp
     - 151.00 x 90.97
     - open-loop gain at 20 MHz at least 24 dB
   * - pindra_fbnet
     - 176.97 x 137.77
     - tap ratios within 0.5% of the schematic's (0.0006% at typical, 0.074% at slow)
   * - pindra_trim
     - 53.29 x 79.11
     - code steps between 0.5 and 1.5 LSB over 8 samples (0.89 to 1.31 LSB)
   * - pindra_comp
     - 26.25 x 92.65
     - decision at 1 mV within 8 ns with no wrong sign, at the corner's supply (3.2 ns at slow)
       and at 1.40 V (5.8 ns at slow)
   * - pindra_rser
     - 22.22 x 86.25
     - differential resistance at 20 MHz within 85 to 122 ohm (88.7 to 117.6 ohm)

The figures in brackets come from each configuration's ``signoff run`` on this tree. The
extracted trim DAC puts 24 to 34 fF on each gain node, and 120 fF at the fast corner, where its
steering switches are in triode and the gain node sees the bit nodes' wiring.

.. image:: pindra_amp_layout.png

The amplifier core: the common-centroid input pair, the four interdigitated load rows, the
followers each in its own p-well over deep n-well, their sinks, the compensation capacitors and
the tail string with its switches.

.. image:: pindra_fbnet_layout.png

The feedback network: every Rin and Rf strip 13.56 um wide, the p and n strips interleaved in
one row with a dummy at each end, the tap switches mirrored about the calibration short.

.. image:: pindra_trim_layout.png
   :height: 400

The trim DAC: the 8 by 8 common-centroid unit array in a ring of dummy units, the mirrored
switch pairs and the inverters.

.. image:: pindra_comp_layout.png
   :height: 400

The comparator: the common-centroid input pair and cross-coupled pairs, mirrored about the
vertical axis, with the latch and clock gate below.

.. image:: pindra_rser_layout.png
   :height: 400

The series resistors, side by side with wide metal to the pins.
