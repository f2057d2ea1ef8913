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
     - 1.62 to 1.98 V, ramps of up to 10 us from 0 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 0.9 V, from 50 ohm a side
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

A power-on detector holds the logic in reset until the supply has passed 1.36 to 1.49 V on a
10 us ramp (``por_tran`` at the four corners, schematic) and the bias current is present. It
compares a 7.3 Mohm divider with a reference of its own, so it keeps watching the supply on
0.8 to 1.5 uA (``pd_current``) whether or not the chip is powered down. The logic then waits
256 clocks (5.12 us), which outlasts the rest of a 10 us supply ramp, so both searches run at
the final supply.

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
     - @PD_UA@
     - ``modes``, average over the second microsecond of a 2 us pd pulse
   * - ready after pd falls
     - @PD_WAKE@
     - ``modes``
   * - Trim and tune codes across pd
     - unchanged at every corner
     - ``modes``
   * - Offset at the load after the wake
     - @PD_OFFSET@
     - ``modes``
   * - Differential output impedance while down, 20 MHz
     - @ZPD@
     - ``zout_pd``
   * - Detector current, active and in power-down
     - @POR_UA@
     - ``pd_current``

A pd pulse shorter than two clocks still holds the bias off for one clock. pd during the
power-up wait restarts the wait after the wake, and pd during a search aborts it, so both
searches run again after the wake and ready stays low until they end.

Recalibration on request
------------------------

A rising edge on cal_req, synchronised by two flops, reruns the offset search with the 0 dB tap
forced and then the tuning, and ready is low until both end, @RECAL_US@ after the edge
(``recal``). The input must carry no differential signal meanwhile, as at power-up. The searches
are needed because both codes drift with temperature: res_high_po rises about 0.5e-3 per kelvin
and MIM does not move, so f0 falls with the bank code held.

The ``recal`` bench runs at the slow corner. The chip calibrates and tunes at -40 C, then the
codes found are held at 85 C, then the chip powers up at 85 C and a request reruns both
searches. @RECAL_TABLE@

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

``pindra_ctrl`` has a self-checking testbench (``tb/pindra_ctrl_tb.sv``) around a behavioural
model of the loop: an input offset, the DAC with its half unit, 60 ns of settling and a
comparator with its own offset. Over 1,219 fixed-seed cases across and beyond the trim range it
checks the final code against the model's best code, the power-up wait, the 0 dB tap forced
during calibration, cmp_en only while cal is high, ready after the sixth decision, the gain
pins acting only after ready, a reset in the middle of the search and gain changes in
operation. An Icarus test starts the logic from unknown state and counts unknown outputs after
reset. The stock OpenROAD flow places and routes it on sky130_fd_sc_hd with both Liberty corners
(ss at -40 C and 1.60 V, ff at 100 C and 1.95 V), a 5% derate and the 50 MHz clock.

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
and returns in 200 ns. The power-on detector resets the logic, the search runs again and ready
rises 5.64 us (typical), 5.68 us (slow and slow_hot) and 5.60 us (fast) after the supply is back.
The trimmed offset after the dip is the offset before it within 0.02 uV at every corner, with
the same code. These runs hold no mismatch sample.

Gain at 20 MHz and the 0 dB bandwidth at the typical process against temperature and supply,
from ``make trends``, which runs ``ac`` over -40, 27 and 85 C at 1.8 V and over 1.62, 1.8 and
1.98 V at 27 C (outside CI, recorded in ``doc/trends.csv``):

.. image:: trends.png

Operating point
~~~~~~~~~~~~~~~

Vds - Vdsat and gm/ID of every device of pindra_amp (extracted) and pindra_cmfb (schematic) at
0 dB with the trim at mid code, from the ``op`` bench. Magnitudes are given, so a PMOS reads
like an NMOS. The tail switch that is on at 0 dB works in triode by design and the other two
are off. The row ``saturation_margin`` holds the smallest margin of every other device at 0 mV
or more.

.. op start

.. Generated by scripts/op_table.py from build/signoff/pindra/spec/op. Do not edit by hand.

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
     - 965
     - 1125
     - 988
     - 775
     - 18.3
     - 22.8
     - 16.4
     - 15.4
   * - pindra_amp
     - pair_n
     - 966
     - 1125
     - 988
     - 775
     - 18.3
     - 22.8
     - 16.4
     - 15.3
   * - pindra_amp
     - load_p
     - 395
     - 198
     - 155
     - 627
     - 7.1
     - 10.0
     - 6.6
     - 5.5
   * - pindra_amp
     - load_n
     - 394
     - 197
     - 154
     - 627
     - 7.1
     - 10.0
     - 6.6
     - 5.5
   * - pindra_amp
     - follower_p
     - 1153
     - 998
     - 950
     - 1313
     - 17.6
     - 20.9
     - 14.9
     - 15.2
   * - pindra_amp
     - follower_n
     - 1153
     - 998
     - 950
     - 1312
     - 17.6
     - 20.9
     - 14.9
     - 15.2
   * - pindra_amp
     - sink_p
     - 340
     - 385
     - 300
     - 304
     - 7.4
     - 8.8
     - 6.5
     - 6.7
   * - pindra_amp
     - sink_n
     - 341
     - 385
     - 300
     - 304
     - 7.4
     - 8.8
     - 6.5
     - 6.7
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
     - 889
     - 585
     - 678
     - 1190
     - 6.8
     - 8.1
     - 5.9
     - 6.0
   * - pindra_cmfb
     - tail_diode
     - 471
     - 687
     - 450
     - 273
     - 8.8
     - 10.9
     - 8.3
     - 7.5
   * - pindra_cmfb
     - tail
     - 287
     - 47
     - 127
     - 529
     - 8.8
     - 10.8
     - 8.2
     - 7.5
   * - pindra_cmfb
     - pair_sense
     - 341
     - 472
     - 298
     - 222
     - 9.6
     - 12.1
     - 8.8
     - 8.3
   * - pindra_cmfb
     - pair_reference
     - 341
     - 471
     - 298
     - 223
     - 9.6
     - 12.1
     - 8.8
     - 8.3
   * - pindra_cmfb
     - diode_sense
     - 603
     - 672
     - 573
     - 543
     - 9.6
     - 12.2
     - 8.7
     - 8.3
   * - pindra_cmfb
     - diode_reference
     - 603
     - 672
     - 573
     - 543
     - 9.6
     - 12.2
     - 8.7
     - 8.3
   * - pindra_cmfb
     - output_sink
     - 876
     - 618
     - 676
     - 1125
     - 9.5
     - 12.2
     - 8.7
     - 8.3
   * - pindra_cmfb
     - mirror_sink
     - 871
     - 596
     - 678
     - 1149
     - 9.5
     - 12.2
     - 8.7
     - 8.3
   * - pindra_cmfb
     - mirror_diode
     - 482
     - 697
     - 457
     - 283
     - 6.5
     - 8.6
     - 6.2
     - 5.4
   * - pindra_cmfb
     - output_source
     - 476
     - 675
     - 458
     - 306
     - 6.5
     - 8.6
     - 6.2
     - 5.4

.. op end

Results
-------

The table gives every row of the specification at every corner from
``signoff run signoff/pindra.toml``, the run that CI makes, here on a clean clone of commit
073134d. Transistor rows simulate the whole circuit with the drawn blocks (pindra_amp,
pindra_fbnet, pindra_trim, pindra_comp and pindra_rser) extracted from their layouts
(capacitance only), pindra_cmfb, pindra_bias and pindra_por as their schematics, and the logic
in the loop where it acts. A cell with a range holds
mismatch samples, temperatures or gain settings, and a dash marks a corner at which the row is
not stated. Model rows come from the Python model
(``model/pindra_model.py``), whose parameters come from block runs at the same corner, and
logic rows from the RTL and the routed netlist, which no transistor corner bears on.

.. results start

.. Generated by scripts/datasheet_table.py from build/signoff/pindra/spec/values.csv of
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
     - -5.803
     - -
     - -
     - -
     - 0.3027 at typical
     - transistors, drawn blocks extracted
   * - function
     - -7 to -5 dB
     - -5.803
     - -6.485
     - -6.701
     - -5.295
     - 0.2945 at fast
     - transistors, drawn blocks extracted
   * - bandwidth
     - at least 300 MHz
     - 560.5
     - 468.7
     - 449.8
     - 627.3
     - 149.8 at slow_hot
     - transistors, drawn blocks extracted
   * - phase_margin
     - at least 50 deg
     - 60.39
     - 60.47
     - 61.73
     - 62.3
     - 10.39 at typical
     - transistors, drawn blocks extracted
   * - gain_step
     - 3.5 to 4.5 dB
     - 4.022 to 4.106
     - 4.013 to 4.09
     - 3.942 to 3.972
     - 3.962 to 3.989
     - 0.3936 at typical
     - transistors, drawn blocks extracted
   * - hd3
     - at most -40 dBc
     - -64.61
     - -57.1
     - -53.07
     - -64.93
     - 13.07 at slow_hot vdd=1.62
     - transistors, drawn blocks extracted
   * - offset_trimmed
     - -3 to 3 mV
     - -
     - -0.2051 to 0.438
     - -
     - -
     - 2.562 at slow temp=85 vdd=1.62 sample 8
     - transistors, drawn blocks extracted
   * - trim_code_margin
     - at least 1 codes
     - -
     - 22 to 31
     - -
     - -
     - 21 at slow temp=-40 vdd=1.62 sample 7
     - transistors, drawn blocks extracted
   * - power
     - at most 28 mW
     - 22.11 to 22.77
     - -
     - -
     - -
     - 5.232 at typical
     - transistors, drawn blocks extracted
   * - cm_phase_margin
     - at least 45 deg
     - 81.72
     - 82.77
     - 85.9
     - 82.15
     - 36.72 at typical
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
     - 0.0056 to 0.0382
     - 0.0053 to 0.0411
     - 0.0011 to 0.013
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
     - 4.472
     - -
     - -
     - -
     - 4.472 at typical
     - routed logic, OpenROAD
   * - logic_hold_slack
     - at least 0 ns
     - 0.117
     - -
     - -
     - -
     - 0.117 at typical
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
     - 39.49
     - 24.37
     - 21.05
     - 25.64
     - 1.052 at slow_hot
     - transistors, drawn blocks extracted
   * - phase_margin_unloaded
     - at least 45 deg
     - 57.43
     - 57.94
     - 58.27
     - 58.8
     - 12.43 at typical
     - transistors, drawn blocks extracted
   * - phase_margin_cload
     - at least 45 deg
     - 59.36
     - 59.75
     - 60.89
     - 60.92
     - 14.36 at typical
     - transistors, drawn blocks extracted
   * - offset_after_dip
     - -3 to 3 mV
     - 0.108
     - 0.1178
     - 0.1135
     - 0.1025
     - 2.882 at slow
     - transistors, drawn blocks extracted
   * - saturation_margin
     - at least 0 mV
     - 286.6
     - 46.7
     - 127.2
     - 222.2
     - 46.7 at slow
     - transistors, drawn blocks extracted
   * - offset_after_slow_ramp
     - -3 to 3 mV
     - -
     - -0.1364 to 0.05964
     - -
     - -
     - 2.864 at slow sample 1
     - transistors, drawn blocks extracted
   * - output_common_mode
     - 525 to 575 mV
     - 544.5
     - 545.4
     - 545.3
     - 542.9
     - 17.95 at fast
     - transistors, drawn blocks extracted
   * - offset_untrimmed (stretch)
     - none, printed for the record
     - -
     - -2.463 to 1.655
     - -
     - -
     - no limit
     - transistors, drawn blocks extracted
   * - bpf_f0
     - at most 3 %
     - 0.01706
     - 0.1285
     - 0.448
     - 0.2852
     - 2.552 at slow_hot
     - transistors, drawn blocks extracted
   * - bpf_q
     - 1.8 to 2.2
     - 1.998
     - 2.009
     - 1.919
     - 1.88
     - 0.0799 at fast
     - transistors, drawn blocks extracted
   * - bpf_gain
     - -0.5 to 0.5 dB
     - 0.2665
     - 0.2866
     - -0.1518
     - -0.2835
     - 0.2134 at slow
     - transistors, drawn blocks extracted
   * - bpf_code_margin
     - at least 1 codes
     - 30
     - 9
     - 4
     - 3
     - 2 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_a0
     - at least 45 deg
     - 87.43
     - 89.64
     - 88.62
     - 87.43
     - 42.43 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_a63
     - at least 45 deg
     - 81.77
     - 84.35
     - 83.05
     - 81.02
     - 36.02 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_b0
     - at least 45 deg
     - 85
     - 87.64
     - 85.8
     - 84.21
     - 39.21 at fast
     - transistors, drawn blocks extracted
   * - bpf_phase_margin_b63
     - at least 45 deg
     - 79.51
     - 82.72
     - 80.48
     - 77.89
     - 32.89 at fast
     - transistors, drawn blocks extracted
   * - bpf_power
     - at most 45 mW
     - not run
     - not run
     - not run
     - not run
     - not measured
     - 
   * - bpf_output_common_mode
     - 525 to 575 mV
     - not run
     - not run
     - not run
     - not run
     - not measured
     - 
   * - bpf_noise_figure (stretch)
     - none, printed for the record
     - 27.94
     - 26.64
     - 28.66
     - 29.26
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

@BPF_TABLE@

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
row, ``cal`` at the slow corner at -40 C and at 85 C, from the run of 073134d with the drawn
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
     - decision at 1 mV within 8 ns with no wrong sign (6.1 ns at slow)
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
