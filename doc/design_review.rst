Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation from the
kit's model files. A second reading of the plan found two more cases (S1 and S2), the first
circuit two more (C1 and C2), a reading of every bench against its row four more (D1 to D4),
a reading of the plan beyond the specification five more (F1 to F5), the bandpass
section's first circuit one more (B1), and runs that a user of the finished driver would make
four more (H1 to H4). Each row up to D4 holds for the plan or the benches as
they were first written and has been fixed in the design. F1 to F5 are fixed in the plan, and
each is covered as its part is built. B1 was fixed in the section's network. H1 was fixed in the
detector, the comparator and the logic, H2 and H3 are covered by new figures, and H4 is
explained but not removed. The last column names
the bench or row of ``signoff/pindra.toml`` that exercises it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain switches at the summing nodes have no gate drive. At ss, -40 C, 1.62 V and 12 dB the
       summing node sits at 0.82 V, so an nfet_01v8 has 0.80 V of Vgs against a threshold of
       0.78 to 0.84 V with body effect. Switches wide enough for the steps would put 0.6 pF on
       each summing node. The calibration short has the same problem.
     - high
     - The Rf string is tapped and its switches sit at the follower-output end, at the 0.55 V
       output common mode. The short is an nfet_01v8_lvt of 60/0.15.
     - ``gain_step`` and ``phase_margin`` at every corner
   * - R2
     - The resistor tail moves the pair current about 3 to 1 over corners and settings, and the
       phase margin is worst at the fast corner, where gm is highest.
     - medium
     - The tail is chosen for enough current at the slow corner. Loads and the common-mode loop
       are sized for the fast corner at 12 dB. The phase margin is held at the fast corner.
     - ``bandwidth`` at slow, ``phase_margin`` at fast, ``cm_phase_margin``
   * - R3
     - A second common-mode loop runs through Rf, the pair and the tail resistor. A common-mode
       bench broken only at the load gates misses it, and a one-sided Middlebrook probe reads the
       differential loop about 3 dB low.
     - medium
     - ``cmloop`` injects in phase at both follower outputs, so both paths are inside. ``loop``
       injects in antiphase at both gates. Compensation runs from each gain node to ground.
     - ``cmloop`` and ``loop`` benches; ``tests/test_loop_injection.py`` runs every loop deck
       on an ideal assembly of known loop gain, and with its sensing sources turned round
   * - R4
     - An NMOS-input error amplifier has no headroom at 0.55 V inputs, and cannot start when the
       sensed common mode begins at 0 V.
     - medium
     - The error pair is PMOS (pfet_01v8_lvt) with its own tail mirrored from vbn.
     - ``startup`` at every corner, ``cmloop`` at slow
   * - R5
     - The trimmed-offset budget missed the resistor ratio term at 1.62 V, the contact-head
       mismatch and the truncation of a keep-or-clear SAR, and came to 3.0 mV.
     - medium
     - Rin and every Rf segment are 10 um wide or more with 300 um2 of body. A unit of the DAC
       is steered onto xn during the search, so the code rounds. The comparator pair is large.
     - ``offset_trimmed`` and ``trim_code_margin`` (8 samples, -40 and 85 C)
   * - R6
     - A trim found at one gain setting is wrong at another, because the trim is a fixed
       current and gm follows the summing-node voltage. Powering up at 12 dB and then using
       0 dB leaves about 2.6 mV at the load at 3 sigma.
     - high
     - The logic selects the 0 dB tap during calibration whatever the gain pins say, and applies
       the pins only afterwards.
     - ``cal`` powers up at 12 dB and switches to 0 dB before measuring
   * - R7
     - Nothing ties calibration to the supply being up. With a 10 us ramp, a reset that follows
       the supply releases the search at about 0.85 V, where the pair is off, so the code runs
       to an end.
     - high
     - ``pindra_por`` holds the logic in reset until the supply and the bias current are good.
     - ``cal`` (200 ns ramp) and ``startup`` (10 us ramp), both with the logic acting
   * - R8
     - Every value printed under a figure's name is judged. Printing ``bw_mhz`` at all four
       settings would fail the bandwidth row on the higher settings, an untrimmed offset printed
       as ``offset_mv`` would fail ``offset_trimmed``, and a signed gain error would pass a lone
       maximum.
     - medium
     - ``bw_mhz`` is printed at 0 dB only and the other settings as ``bw4_mhz`` to ``bw12_mhz``.
       The untrimmed offset is ``offset_untrimmed_mv``. The model's gain error will be an
       absolute difference.
     - the pytest tests of ``scripts/tone.py`` and ``scripts/loopgain.py``
   * - R9
     - HD3 is suppressed by the loop gain at 60 MHz, not at 20 MHz, which is about 6 dB less
       than the plan assumed.
     - medium
     - The HD3 budget uses the loop gain at 60 MHz. ``loop`` prints ``t20_db`` and ``t60_db``.
     - ``hd3`` at every corner at 1.62 V
   * - S1
     - On a 10 us supply ramp the detector trips about 3 us before the ramp ends, while the
       plan's 64-clock wait lasts 1.3 us, so the search ran at 1.55 to 1.65 V and the code was
       wrong at the final supply. No row saw it, because ``cal`` ramps in 200 ns.
     - medium
     - The wait after reset is 256 clocks (5.12 us at 50 MHz), which outlasts a 10 us ramp for
       any trip above 1.3 V. Ramps of up to 10 us are supported. ``startup`` also prints the
       trimmed offset after its 10 us ramp.
     - ``startup`` bench (``ramp_offset_mv``) and the row ``offset_after_slow_ramp``
   * - S2
     - The plan set the output common mode to 0.3056 VDD, which is 0.495 V at 1.62 V and
       0.605 V at 1.98 V, while the loop must hold 0.55 V. No row saw it.
     - medium
     - vcmref is 0.611 of the 0.9 V input common mode, taken by a resistor divider from the
       input pins in ``pindra_bias``. The core is sized for 0.55 V at 1.62 V.
     - the row ``output_common_mode`` (``startup.vocm_mv``, 525 to 575 mV) at every corner
   * - C1
     - Headroom is worst hot, not cold. At ss, 1.62 V, 85 C and 12 dB the resistor tail carried
       65% more current than at 0 dB, the loads fell out of saturation, the lowest step read
       3.24 dB and the 0 dB gain into the load -7.28 dB. tt and ff at 85 C and 1.62 V missed
       the steps as well.
     - high
     - A fourth corner, ``slow_hot`` (ss, 1.62 V, 85 C, res and cap high). The tail resistor is
       now a string whose segments are shorted by the tap select, so at typical and at
       ``slow_hot`` the pair current stays within 5% of its 0 dB value at every setting. The
       loads and followers are wider.
     - every row at ``slow_hot``, and the crossing runs at 85 C and 1.62 V
   * - C2
     - The power row read the 0 dB setting alone, while the tail current followed the setting
       (22.6 mW at 0 dB and 26.7 mW at 12 dB at typical).
     - medium
     - ``cal`` prints ``power_mw`` at all four settings after calibration, so the row takes
       the worst.
     - the ``power`` row
   * - C3
     - The detector's trip was judged over process and temperature but not over mismatch. At
       ss, 1.62 V and -40 C, 24 mismatched copies tripped at 1.47 to 1.62 V (40 mV sigma), and
       one calibration sample never left reset.
     - high
     - The tap moved to 0.62 of the supply and the matched pair of the detector grew fourfold.
       The same copies trip at 1.44 to 1.49 V (13 mV sigma).
     - the ``offset_trimmed`` and ``trim_code_margin`` rows (16 mismatch samples with the
       detector in the loop), and ``por_tran`` at the crossings
   * - C4
     - The plan gave no noise budget. With Rin at 1017 ohm against the 50 ohm source, the
       noise figure at 12 dB and 50 MHz read 16.15 dB at ``slow_hot``, over the stretch row's
       16 dB.
     - low
     - The input and feedback network sits at 0.85 of its resistance with the same body areas,
       which gives 13.42 to 15.54 dB over the corners.
     - the stretch row ``noise_figure``
   * - D1
     - The model's open loop, admittances and load transfer were AC runs of the same netlist at
       the same corner on a sweep that held 100 MHz, and the load capacitance was solved at
       100 MHz and used again there, so ``model_agreement`` (0.0007 to 0.010 dB) was met by
       construction and could not answer a design question.
     - medium
     - The open loop is written from physical parameters read at the corner (the pair's gm, the
       gain node's conductance and capacitance, the follower's gain and pole). The sampled form
       stays as a printed cross-check, and the model also predicts the 0 dB bandwidth.
     - ``model_agreement`` from the physical form, ``model_bw0_mhz`` beside ``ac``'s ``bw_mhz``
   * - D2
     - The datasheet gave rows only. The bandwidth at 12 dB, the output impedance and return
       loss, the phase margin off the nominal load and the recovery from a supply dip were
       measured nowhere in the project.
     - medium
     - Benches of their own for each, and rows where a limit is natural.
     - ``zout`` (row ``return_loss``), ``loop_unloaded`` and ``loop_cload`` (rows
       ``phase_margin_unloaded`` and ``phase_margin_cload``), ``dip`` (row
       ``offset_after_dip``), ``ac``'s ``bw4_mhz`` to ``bw12_mhz``
   * - D3
     - ``cal`` checked ready only at 6.39 us while its 12 dB power window opens at 6.15 us, so
       a late ready would have averaged the calibration state into the power without failing.
       The 100 uA bias came from a supply of its own, which left 0.18 mW out of the power.
     - medium
     - ``cal`` measures when ready rises and fails the run if it is after 6.15 us. The bias
       current is drawn from vdd, so the power includes it.
     - the ``power`` row; ``tests/test_cal_ready.py`` runs the deck on the logic with a
       stand-in analog part whose reset is held 0.5 us longer, which must fail
   * - D4
     - ``hd3`` scaled its drive from one reading and never checked the level that it then
       judged, so a compressed first run would have been judged at another level.
     - medium
     - ``hd3`` measures the level of the judged run and fails unless it is 300 mVppd within
       10 mV.
     - the ``hd3`` row; ``tests/test_hd3_level.py`` runs the deck on a stand-in that
       compresses, which must fail
   * - F1
     - The self-tune budget did not fit 3%: a 5-bit bank's half step is 1.0 to 1.3% of f0, the
       comparator's offset is 1% of a 0.6 V reference, and two terms were missing.
     - high
     - A 6-bit bank in steps of 0.01 C, and a search run twice with the comparator's inputs
       swapped or an auto-zeroed comparator.
     - ``self_tune_f0``, ``self_tune_code_gap`` and ``self_tune_code_margin`` from ``modes``
       at every corner; the budget is written beside the replica in ``pindra_tune``
   * - F2
     - Waking from power-down would reset the logic, because the detector reads bias-good from
       vbn, which takes 20 to 40 ns to recover.
     - high
     - The logic masks the bias-good leg around both edges of pd.
     - ``pd_codes_kept``, ``pd_wake`` and ``pd_offset`` from ``modes``; the logic bench checks
       the mask's timing and that rst_n never falls
   * - F3
     - Recalibration on request reran only the offset search, while f0 falls about 5.6% from
       -40 C to 85 C with the code held.
     - high
     - cal_req reruns the offset search and the tuning.
     - the drift with the code held is printed by ``bpf_tune`` (``bpf_drift_pct``) at every
       corner; ``recal_offset`` and ``recal_f0`` from ``recal`` at the slow corner
   * - F4
     - The bandpass's 20 dB noise figure was out of reach: the network's resistors add about
       19.4 kohm a side referred to the input.
     - medium
     - Every source budgeted and the noise figure reported.
     - the stretch row ``bpf_noise_figure`` from ``bpf_noise``
   * - F5
     - The detector draws about 14 uA, more than the 10 uA power-down target.
     - medium
     - The detector watches the supply on at most 2 uA in power-down.
     - ``por_current_pd`` and ``por_current_active`` from ``pd_current``, and
       ``pd_supply_current`` from ``modes``
   * - B1
     - The bandpass section's common mode oscillated near 9 MHz. Both amplifiers invert their
       common mode through their resistor tails, so the path through R2 and R3 is a positive
       loop, and each amplifier's own error amplifier has little gain left at 20 MHz.
     - high
     - Each summing node returns to both outputs of its own amplifier through two equal
       resistors (1.5 mS a node), which cancel for the differential signal, and the summing
       nodes' feed comes from vdd.
     - ``bpf_cm_phase_margin_a0`` to ``_b63`` (common-mode Middlebrook at the follower
       outputs), and ``bpf_power``, whose common modes must settle
   * - H1
     - On a board ramp the searches started 256 clocks after the detector's reset, at 1.39 to
       1.47 V. At ss and -40 C the trimmed offset read +7.0 to +8.7 mV once the supply was
       final, with the code at 0, because the comparator's pfet_01v8 pair stopped deciding
       below about 1.52 V and the driver's loads leave saturation below about 1.48 V.
     - high
     - The comparator's pair is pfet_01v8_lvt at L 0.5 and decides down to 1.35 V at ss and
       -40 C. The detector has a supply-good level from an NMOS Vgs at a current copied from
       the bias (1.43 to 1.57 V over the corners, the crossings and 8 samples). The searches start only after it has held for
       16 clocks, and a sag below it drops ready and runs both searches again.
     - ``start_level`` from ``supply_good`` (8 samples, four corners); ``low_supply_offset``
       from ``low_supply`` (8 samples, slow and slow_hot) with the planted fault
       ``ctrl_reset_gating``; ``sag_offset`` and ``sag_reset`` from ``sag``; the logic bench
       checks that no search starts on a supply-good pin that has not held
   * - H2
     - The specification judges HD3 at 0 dB only. At 12 dB the loop has a quarter of the
       feedback, and two tones at 19 and 21 MHz read IMD3 -40.9 dBc at slow_hot.
     - medium
     - HD3 at 4, 8 and 12 dB held to the specification's -40 dBc, and the two-tone figures in
       the datasheet.
     - ``hd3_4``, ``hd3_8`` and ``hd3_12`` from ``hd3_gain``; stretch rows ``imd3_0``,
       ``imd3_12``, ``oip3_0`` and ``oip3_12`` from ``imd3``
   * - H3
     - The output common mode is taken from the input's, so with 0.85 and 0.95 V of input
       common mode it read 518 and 578 mV, outside the 525 to 575 mV row.
     - medium
     - The datasheet states the input common-mode range over which every row holds.
     - ``make input-cm`` runs ``ac``, ``hd3`` and ``cal`` at 0.85, 0.9 and 0.95 V and writes
       ``doc/input_cm.csv``
   * - H4
     - A gain change from 0 to 12 dB overshoots by 9% at slow_hot and creeps in with a time
       constant near 21 ns.
     - low
     - The slow pole is the common-mode loop at the load gates: the 12 dB setting needs the
       load gates a few mV lower, and the error amplifier crosses over at 6 MHz in that path.
       Widening pindra_cmfb four times cut the settling from 53 to 22 ns but not the overshoot,
       at some 150 uA for the three instances, so it was left as it is.
     - stretch rows of ``gain_step`` at the four corners
   * - H5
     - The datasheet's dip recovery time predated the tuning passes, and its 12 to 0 dB
       gain-change figures assumed ideal sel edges.
     - low
     - Both withdrawn; the datasheet states what holds.
     - the datasheet's supply-dip and gain-change paragraphs
