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
   * - ready
     - out
     - High once calibration has finished.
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

A power-on detector holds the logic in reset until the supply has passed 1.37 to 1.47 V (on a
10 us ramp, over the corners and their crossings) and the bias current is present. The logic
then waits 256 clocks (5.12 us), which outlasts the rest of a 10 us supply ramp, so the search
always runs at the final supply. It then selects the 0 dB tap whatever the gain pins say,
shorts the summing nodes and enables the comparator. With the summing nodes shorted the
amplifier runs open loop on its own offset, and the comparator reads the follower outputs once
a clock. Each of the six bits is set, given three clocks to settle and kept or cleared on the
fourth. A half unit of the DAC is on during the search, so the result rounds to the nearest
code. After the sixth decision the short and the comparator are released, the gain pins take
over the tap and ready rises, about 5.7 us after the detector trips. The code holds until the
next power-up.

.. image:: calibration_typical.png

The calibration transient above is the ``cal`` run at typical with the core extracted. The
supply ramps in 200 ns, the gain pins ask for 12 dB through power-up and 0 dB once ready is
high, and a 20 MHz tone starts at 7 us.

The search can only null what it sees with the summing nodes shorted. Any mismatch of the
feedback resistors' ratio is outside the loop: the common-mode current from the 0.9 V input to
the 0.55 V outputs then adds an offset that calibration cannot see. The model gives it about
0.23 mV of sigma at the load at the slow corner, about one code, which is why a calibrated
sample can land one or two codes from the code that would null it in closed loop. The
comparator's own offset is divided by the open-loop gain during calibration (14 to 24 over the
corners) and adds 0.07 to 0.10 mV of sigma at the load (model runs of the same CI run).

Model
-----

``model/pindra_model.py`` describes the driver per side of its differential half circuit.
The closed-loop gain at each setting is

.. code-block:: text

   G(f) = -(Yin / Yf) * A(f) beta(f) / (1 + A(f) beta(f)),   beta = Yf / (Yin + Yf + Ysum)

with A(f) the open-loop gain of the pair, loads and follower measured with their real loads,
Yin and Yf the admittances of Rin and of the selected Rf with its tap switch, and Ysum the
admittance of the pair's gate, which the Miller effect makes about 1.2 pF at 100 MHz. The
``model`` bench measures every one of these in block runs at the corner, then simulates the
whole circuit's gain at 100 MHz at each setting and prints the difference. The model also gives
the offset before trim from the Pelgrom coefficients of the pair and loads, the offset after
trim from the DAC's step, the half unit, the comparator's offset over the calibration gain and
the feedback network's ratio mismatch, and the thermal noise at each setting.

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

Results
-------

The table gives every row of the specification at every corner from
``signoff run signoff/pindra.toml``, the run that CI makes, here on a clean clone of commit
80ee8fc. Transistor rows simulate the whole
circuit with the amplifier core extracted from its layout (capacitance only) and every other
block as its schematic, and with the logic in the loop where it acts. A cell with a range holds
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
     - -5.809
     - -
     - -
     - -
     - 0.3087 at typical
     - transistors, core extracted
   * - function
     - -7 to -5 dB
     - -5.809
     - -6.491
     - -6.706
     - -5.298
     - 0.2944 at slow_hot
     - transistors, core extracted
   * - bandwidth
     - at least 300 MHz
     - 573.2
     - 479
     - 459.9
     - 649.8
     - 159.9 at slow_hot
     - transistors, core extracted
   * - phase_margin
     - at least 50 deg
     - 62.49
     - 62.68
     - 63.89
     - 64.02
     - 12.49 at typical
     - transistors, core extracted
   * - gain_step
     - 3.5 to 4.5 dB
     - 4.021 to 4.091
     - 4.012 to 4.07
     - 3.942 to 3.956
     - 3.961 to 3.98
     - 0.4089 at typical
     - transistors, core extracted
   * - hd3
     - at most -40 dBc
     - -63.6
     - -57.14
     - -53
     - -65.24
     - 13 at slow_hot vdd=1.62
     - transistors, core extracted
   * - offset_trimmed
     - -3 to 3 mV
     - -
     - -0.4388 to 0.4576
     - -
     - -
     - 2.542 at slow temp=-40 vdd=1.62 sample 1
     - transistors, core extracted
   * - trim_code_margin
     - at least 1 codes
     - -
     - 24 to 31
     - -
     - -
     - 23 at slow temp=-40 vdd=1.62 sample 7
     - transistors, core extracted
   * - power
     - at most 28 mW
     - 21.85 to 22.51
     - -
     - -
     - -
     - 5.487 at typical
     - transistors, core extracted
   * - cm_phase_margin
     - at least 45 deg
     - 83.13
     - 84.61
     - 87.45
     - 83.27
     - 38.13 at typical
     - transistors, core extracted
   * - startup
     - at most 1000 ns
     - 0
     - 0
     - 0
     - 0
     - 1000 at typical
     - transistors, core extracted
   * - model_agreement
     - at most 0.5 dB
     - 0.0007 to 0.0056
     - 0.0021 to 0.0051
     - 0.0023 to 0.0057
     - 0.0052 to 0.01
     - 0.49 at fast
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
     - 14.08
     - 13.42
     - 15.54
     - 14.34
     - 0.457 at slow_hot
     - transistors, core extracted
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
   * - offset_after_slow_ramp
     - -3 to 3 mV
     - -
     - -0.05318 to 0.4574
     - -
     - -
     - 2.543 at slow sample 1
     - transistors, core extracted
   * - output_common_mode
     - 525 to 575 mV
     - 544.3
     - 544.9
     - 544.6
     - 542.4
     - 17.45 at fast
     - transistors, core extracted
   * - offset_untrimmed (stretch)
     - none, printed for the record
     - -
     - -1.755 to 0.8972
     - -
     - -
     - no limit
     - transistors, core extracted

.. results end

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V,
85 C) and fast (ff, 1.98 V, 85 C), with resistors and capacitors high at the slow corners and
low at fast. The trimmed offset and the code margin are judged at the slow corner at 1.62 V, at
-40 C and at 85 C, over 8 fixed-seed mismatch samples each. HD3 is judged at 1.62 V at every
corner. Power is judged at typical only, after calibration, at every gain setting. The noise
figure and the calibration yield are stretch rows, printed and gating nothing.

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
row, ``cal`` at the slow corner at -40 C and at 85 C.

.. image:: noise_figure.png

Noise figure at 12 dB against a 100 ohm differential source, from ``.noise`` in ``noise`` at each
corner. ngspice has no periodic noise analysis and its devices are silent in transient, so the
figure is the small-signal noise of the calibrated amplifier with the logic stopped.

.. image:: noise_breakdown.png

Contributions to the output noise at 50 MHz at 12 dB, by block. The input resistors make most
of it, so a lower noise figure needs a lower Rin and a lower-impedance feedback string.

.. image:: pindra_amp_layout.png

The drawn core, 151.00 by 90.97 um, clean in KLayout and Magic DRC and matched by netgen.
