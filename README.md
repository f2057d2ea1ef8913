# Pindra

Pindra is a self-calibrating differential line driver and variable-gain amplifier for the IF path of a radio on SKY130. It drives a 100 ohm differential load through two on-chip 50 ohm series resistors, with four gain settings of 0, 4, 8 and 12 dB. At every power-up it trims its own output offset with a 6-bit current DAC, searched by a SAR in SystemVerilog, and tunes its two-pole bandpass section against the clock with a replica of the section's R and C. A power-down pin stops every analog current and keeps both codes, and a request pin reruns both searches when the temperature has moved.

The loop holds one gain stage and one follower and nothing else that costs phase. The stage is an nfet_01v8_lvt pair with PMOS loads and a res_high_po tail. LVT source followers, each in its own p-well over deep n-well with the body on the source, drive the series resistors.

## Block diagram

```
             Rs 50 (bench)    Rin        sump                        outp   Rser 50
 vinp ---/\/\--- inp ---/\/\---+----[ pair | PMOS load ]--xp--[ follower ]--+--/\/\-- loadp --+
                               |          res tail        |    p-well/DNW   |                 |
                            [short]            Cc to gnd [trim DAC]  sink   +--sw--taps of Rf-+-> sump
                               |                          |                 |              100 ohm
 vinn ---/\/\--- inn ---/\/\---+----[ pair | PMOS load ]--xn--[ follower ]--+--/\/\-- loadn --+ (bench)
                             sumn                                          outn
  pindra_cmfb:  resistor average of outp, outn -> PMOS-input error amplifier -> PMOS load gates
  pindra_comp:  StrongARM on outp, outn -> q -> pindra_ctrl (SAR) -> trim[5:0], cal, cmp_en, sel[3:0]
  pindra_bias:  ibias -> vbn; vcmref = 0.611 of the input common mode (0.55 V from 0.9 V)
  pindra_por:   supply and bias good -> rst_n; supply-good level -> supply_ok of pindra_ctrl
```

| Block | File | Contents |
|---|---|---|
| pindra_amp | `spice/pindra_amp.spice` | input pair, PMOS loads, tail resistor string switched by the gain setting (sel0 to sel2), compensation caps, followers and their sinks; drawn in `layout/pindra_amp.py` |
| pindra_cmfb | `spice/pindra_cmfb.spice` | output common-mode sense and error amplifier on the load gates |
| pindra_fbnet | `spice/pindra_fbnet.spice` | Rin, tapped Rf strings, tap switches, calibration short; drawn in `layout/pindra_fbnet.py` |
| pindra_trim | `spice/pindra_trim.spice` | 6-bit current-steering trim DAC with a half-LSB cell; drawn in `layout/pindra_trim.py` |
| pindra_comp | `spice/pindra_comp.spice` | StrongARM comparator with an LVT PMOS input pair and SR latch; drawn in `layout/pindra_comp.py` |
| pindra_bias | `spice/pindra_bias.spice` | bias mirror reference with its power-down switches, and output common-mode reference |
| pindra_por | `spice/pindra_por.spice` | power-on detector on its own reference, under 2 uA, with the bias-good leg maskable by the logic, and the supply-good level that the searches wait for |
| pindra_pd | `spice/pindra_pd.spice` | power-down clamps on the gain nodes and the load gates |
| pindra_tune | `spice/pindra_tune.spice` | replica of the bandpass section's R and C with its bank copy, swap switches and comparator, for the tuning against the clock |
| pindra_ctrl | `rtl/pindra_ctrl.sv` | power-up wait, offset SAR, tuning SAR in two passes, power-down and request sequencing, gain decode; testbenches in `tb/`, flow settings in `flow/pindra_ctrl/` |
| model | `model/pindra_model.py` | closed-loop gain, offset before and after trim, calibration yield and thermal noise, with parameters from block runs (`model/model_bench.py`, decks in `model/decks/`) |
| pindra_rser | `spice/pindra_rser.spice` | the two 50 ohm series resistors; drawn in `layout/pindra_rser.py` |
| pindra_wells | `spice/pindra_wells.spice` | the junctions of one pindra_amp's follower p-wells and deep n-wells, on diode cards without the kit's vanishing series resistance |
| pindra_bpf_net | `spice/pindra_bpf_net.spice` | the bandpass section's R1, RQ, R2, R3, fixed capacitors, 6-bit banks with their switches, common-mode return pairs and feed from vdd |
| pindra_bpf | `spice/pindra_bpf.spice` | the bandpass section: two pindra_amp with their pindra_cmfb, pindra_bias, pindra_rser and pindra_bpf_net (see Bandpass section) |
| pindra_analog | `spice/pindra_analog.spice` | every analog block as `pindra_assembly`, whose loop can be opened by the loop benches, with the follower well junctions and the estimated loads of the wires from the series resistors to the pins |
| pindra | `spice/pindra.spice` | pindra_analog with the logic in d_cosim, bridges and kit buffers |

## Results

Every figure below comes from `signoff run signoff/pindra.toml` in ngspice 45, as CI runs it
(the run of commit b2841bc on a clean clone). Transistor figures simulate the whole circuit
with the drawn blocks (pindra_amp, pindra_fbnet, pindra_trim, pindra_comp and pindra_rser) from
their Magic extractions (capacitance only, fingers merged where the schematic draws one
multi-finger device), pindra_cmfb, pindra_bias and pindra_por as their schematics, and the logic
in d_cosim where it acts. Each figure is the worst of the four locked corners: typical (tt,
1.8 V, 27 C), slow (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 85 C) and fast (ff, 1.98 V,
85 C), with resistors and capacitors high at the slow corners and low at fast. The margin is
the distance from the worst figure to the nearest limit. `doc/datasheet.rst` gives every row at
every corner. This table has not been redone since that run; the datasheet's Results table holds every row
from the clean-clone run of caf67c7, the power-down, request and tuning rows included.

<!-- results start -->

| Figure | Worst | At | Limit | Margin | Source | Bench |
|---|---|---|---|---|---|---|
| Gain into the matched load at 20 MHz, 0 dB, after calibration, typical | -5.80 dB | typical | -6.5 to -5.5 dB | 0.30 dB | transistors, drawn blocks extracted | cal |
| Gain into the matched load at 20 MHz, 0 dB, after calibration | -6.70 dB (-6.70 to -5.30) | slow_hot | -7 to -5 dB | 0.30 dB | transistors, drawn blocks extracted | cal |
| Closed-loop -3 dB bandwidth, 0 dB | 450 MHz (450 to 627) | slow_hot | at least 300 MHz | 149 MHz | transistors, drawn blocks extracted | ac |
| Loop phase margin, 0 dB (Middlebrook) | 60.4 deg (60.4 to 62.3) | typical | at least 50 deg | 10.4 deg | transistors, drawn blocks extracted | loop |
| Gain steps at 20 MHz | 3.94 to 4.11 dB | typical | 4 +- 0.5 dB | 0.39 dB | transistors, drawn blocks extracted | ac |
| HD3, 20 MHz, 300 mVppd at the load, 1.62 V | -53.1 dBc (-64.9 to -53.1) | slow_hot | at most -40 dBc | 13.0 dB | transistors, drawn blocks extracted | hd3 |
| Trimmed offset at the load, slow corner, -40 and 85 C, 8 samples each | 0.44 mV (-0.21 to 0.44) | slow, 85 C, sample 8 | within 3 mV | 2.56 mV | transistors and logic, drawn blocks extracted | cal |
| Trim code distance from either end, same runs | 22 codes (22 to 31) | slow, -40 C, sample 7 | at least 1 | 21 codes | transistors and logic, drawn blocks extracted | cal |
| Supply power after calibration, worst setting, typical | 22.77 mW (22.11 to 22.77), with the 100 uA bias | typical, 12 dB | at most 28 mW | 5.23 mW | transistors, drawn blocks extracted | cal |
| Common-mode loop phase margin | 81.7 deg (81.7 to 85.9) | typical | at least 45 deg | 36.7 deg | transistors, drawn blocks extracted | cmloop |
| Common-mode settling after a 10 us ramp | settled before the ramp ends | every corner | at most 1000 ns | 1000 ns | transistors and logic, drawn blocks extracted | startup |
| Output common mode after the ramp | 542.9 mV (542.9 to 545.4) | fast | 525 to 575 mV | 17.9 mV | transistors and logic, drawn blocks extracted | startup |
| Trimmed offset after a 10 us ramp, slow corner, 2 samples | -0.14 to 0.06 mV | slow | within 3 mV | 2.86 mV | transistors and logic, drawn blocks extracted | startup |
| Return loss of the load pins against 100 ohm at 20 MHz (project's row) | 21.1 dB (21.1 to 39.5) | slow_hot | at least 20 dB | 1.1 dB | transistors, drawn blocks extracted | zout |
| Loop phase margin with the load removed (project's row) | 57.4 deg (57.4 to 58.8) | typical | at least 45 deg | 12.4 deg | transistors, drawn blocks extracted | loop_unloaded |
| Loop phase margin into 100 ohm and 5 pF a side (project's row) | 59.4 deg (59.4 to 60.9) | typical | at least 45 deg | 14.4 deg | transistors, drawn blocks extracted | loop_cload |
| Trimmed offset after a 2 us supply dip to 1.0 V (project's row) | 0.12 mV (0.10 to 0.12) | slow | within 3 mV | 2.88 mV | transistors and logic, drawn blocks extracted | dip |
| Smallest Vds - Vdsat in pindra_amp and pindra_cmfb (project's row) | 47 mV (47 to 287) | slow | at least 0 mV | 47 mV | transistors, pindra_amp extracted | op |
| Model gain at 100 MHz against the transistors, every setting, open loop from physical parameters | 0.041 dB (0.001 to 0.041) | slow_hot | at most 0.5 dB | 0.46 dB | model and transistors | model |
| Calibration yield over 20,000 draws, slow corner (stretch) | 100% | slow | at least 99.5% | 0.5% | model | model |
| Noise figure at 12 dB, 50 MHz, 100 ohm source (stretch) | 15.57 dB (13.43 to 15.57) | slow_hot | at most 16 dB | 0.43 dB | transistors, drawn blocks extracted, .noise | noise |
| Logic testbench failures over 1,219 calibrations | 0 | | 0 | | RTL, Icarus | sar_bench |
| Unknown outputs after reset | 0 | | 0 | | RTL, Icarus | sar_reset |
| Setup slack, slow and fast Liberty corners, 5% derate | 4.47 ns | slow | at least 0 | 4.47 ns | routed logic, OpenROAD | sar_flow |
| Hold slack, same | 0.117 ns | fast | at least 0 | 0.117 ns | routed logic, OpenROAD | sar_flow |
| Routing violations after detailed routing | 0 | | 0 | | routed logic, OpenROAD | sar_flow |

<!-- results end -->

Each drawn block also meets its own rows alone (see Layout). The trimmed-offset rows use 8
fixed-seed mismatch samples at the slow corner at -40 C and at 85 C, each a calibration run of
the whole chip with its logic. In those 16 runs the
untrimmed offset at the load was -2.46 to 1.66 mV and the trimmed offset -0.21 to 0.44 mV.
The search lands one or two codes from the code that would null the offset in closed loop,
because calibration cannot see the feedback network's ratio mismatch (the model gives it about
0.23 mV of sigma at the load at slow). Six planted faults are listed in `signoff/pindra.toml`,
each caught by its row in the clean-clone run of caf67c7: a swapped digit in a feedback segment (drawn from the
schematic into the layout), wire loads typed in picofarads, a SAR bit decided a clock early,
the bandpass section's R3 not crossed, the bias-good mask released on the same clock as the
bias, and the replica's resistor one unit of R short.

The datasheet also gives the typical characteristics from the same run: the bandwidth at
every setting beside the model's prediction, the output impedance and return loss up to 1 GHz,
the loop margin off the nominal load, the recovery from a supply dip, gain and bandwidth against
temperature and supply (`make trends`), and the operating point of every device of pindra_amp
and pindra_cmfb.

![Closed-loop response at each corner](doc/closed_loop.png)

![Calibration transient](doc/calibration_typical.png)

`scripts/plots.py` draws both plots, and those of the datasheet, from the same run: the
closed-loop response from the `ac` runs at the four corners and the calibration transient from
the `cal` run at typical, both from the run of caf67c7 with the drawn blocks extracted.

Each block's shortest bench was also run once at the crossings of the specification's ranges
(fast transistors at the low supply, slow and cold at the high supply, passives against
transistors, 85 C at 1.62 V). `doc/crossings.rst` records every run with its command, corner,
figures and result.

## Bandpass section

`pindra_bpf` is a two-pole bandpass for the IF at 20 MHz built from two copies of the driver's
amplifier core. Amp A is a lossy integrator (R1 in, RQ and C1 across) and amp B an integrator
(R2 in, C2 across). R3 returns amp B's output to amp A's summing nodes with the sides crossed,
which gives the loop its inversion. Each amplifier has its own pindra_cmfb at the 0 dB tail
setting, and one pindra_bias serves both. Amp A drives the load through pindra_rser, as the
driver does. C1 and C2 are each 0.695 C fixed plus a 6-bit bank of 0.0112 C steps, switched at
the output end, so that codes 3 to 62 cover the four corners and every crossing of the
specification's ranges. The passive network is the leaf `pindra_bpf_net`.

Both amplifiers invert their common mode through their resistor tails, so the path through R2
and R3 is a positive common-mode loop, and the first cut oscillated near 9 MHz. Each summing
node now returns to both outputs of its own amplifier through two equal resistors (1.5 mS a
node). Their differential currents cancel, so the transfer is unchanged, and each amplifier
gets a local common-mode loop that outweighs the path through the other. A resistor from vdd
lifts each summing node to 0.72 V, the driver's 0 dB level.

```
 inp,inn --R1--+--[ amp A ]--+-- outA --Rser-- loadp,loadn
               |             |
               +--C1 bank----+            outA --R2--+--[ amp B ]--+-- outB
               +--RQ---------+                       +--C2 bank----+
               +--R3 from outB, sides crossed        +--Rc to outB+ and outB-
               +--Rc to outA+ and outA-              +--Rf from vdd
               +--Rf from vdd
```

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode from 50 ohm a side |
| loadp, loadn | out | to the 100 ohm differential load through the 50 ohm series resistors |
| ibias | in | 100 uA bias current |
| tune0 to tune5 | in | bank code, tune5 the MSB, from Pindra's tune pins |
| vdd, vss | supply | 1.8 V nominal |

In Pindra the replica finds the code at power-up (see Power-up and modes). The `bpf_tune` bench
searches it at each corner as a reference (a binary search on f0 with both neighbours checked,
7 to 9 AC runs), and prints f0, Q and the gain at the code it finds, the response at codes 0,
32 and 63, and f0 with the code held at -40 C and 85 C. These rows are the project's own, from
the clean-clone run of caf67c7 (pindra_amp and pindra_rser extracted, the network and the rest as schematics):

| Row (project's own) | typical | slow | slow_hot | fast | Limit |
|---|---|---|---|---|---|
| Code found (model's code) | 26 (26) | 6 (8) | 3 (3) | 54 (53) | at least 1 from either end |
| f0 at the code found | 20.029 MHz | 20.125 MHz | 19.932 MHz | 19.927 MHz | within 3% of 20 MHz |
| Q | 2.03 | 2.07 | 1.94 | 1.87 | 1.8 to 2.2 |
| Gain at f0, pins to follower outputs | +0.31 dB | +0.44 dB | -0.18 dB | -0.46 dB | -0.5 to 0.5 dB |
| Amp A loop phase margin, code 0 / 63 | 89.1 / 82.5 deg | 92.9 / 86.3 deg | 91.4 / 84.8 deg | 88.6 / 81.2 deg | at least 45 deg |
| Amp B loop phase margin, code 0 / 63 | 86.5 / 80.2 deg | 91.1 / 85.1 deg | 88.7 / 82.6 deg | 84.9 / 77.7 deg | at least 45 deg |
| Amp A common-mode margin, code 0 / 63 | 96.5 / 91.0 deg | 98.3 / 92.8 deg | 98.7 / 93.1 deg | 96.3 / 90.2 deg | at least 45 deg |
| Amp B common-mode margin, code 0 / 63 | 96.4 / 91.9 deg | 97.5 / 93.0 deg | 98.2 / 93.6 deg | 96.6 / 91.6 deg | at least 45 deg |
| HD3, 20 MHz, 300 mVppd at the load, 1.62 V | -54.4 dBc | -52.3 dBc | -48.7 dBc | -56.8 dBc | at most -40 dBc |
| Output common mode | 547.8 mV | 548.4 mV | 548.3 mV | 546.7 mV | 525 to 575 mV |
| Supply power at 1.8 V | 44.62 mW |  |  |  | at most 45 mW, typical |
| Noise figure at 20 MHz, 100 ohm source (stretch) | 28.2 dB | 27.1 dB | 29.1 dB | 29.3 dB | printed |
| f0 at codes 0 / 32 / 63 (printed) | 27.6 / 18.8 / 14.4 MHz | 21.9 / 14.9 / 11.4 MHz | 20.8 / 14.1 / 10.8 MHz | 35.0 / 24.2 / 18.6 MHz |  |
| f0 at -40 C / 85 C, code held (printed) | 20.58 / 19.37 MHz (-5.9%) | 20.12 / 19.12 MHz (-5.0%) | 20.97 / 19.93 MHz (-4.9%) | 21.26 / 19.93 MHz (-6.3%) |  |

![Bandpass response at the code found](doc/bpf_response.png)

## Layout

Every block whose matching sets a figure is drawn by a short gdstk script in `layout/`, on the
primitives of `layout/draw.py`, and takes its device sizes from its own schematic, so a size is
typed once. `make layout` writes each GDS to `build/gds/`. Each drawn block has a configuration
of its own, `signoff/<block>.toml`, with the four corners and one or two rows on the block
alone, and every system bench simulates its Magic extraction (capacitance only).

| Block | Cell (um) | Matching | Row of its own |
|---|---|---|---|
| pindra_amp | 151.00 x 90.97 | common-centroid ABBA input pair with end dummies, four interdigitated load rows, followers each in a p-well over deep n-well | open-loop gain at 20 MHz, at least 24 dB |
| pindra_fbnet | 176.97 x 137.77 | every Rin and Rf strip 13.56 um wide with one head shape, p and n strips interleaved in one row with a dummy at each end, tap switches mirrored about the short | extracted tap ratios within 0.5% of the schematic's |
| pindra_trim | 53.29 x 79.11 | 8 by 8 common-centroid unit array, each bit point-symmetric about the centre, a ring of 36 dummy units, switch pairs mirrored between xp and xn | largest code step at most 1.5 LSB and smallest at least 0.5 LSB, 8 samples a corner |
| pindra_comp | 26.25 x 92.65 | LVT input pair and cross-coupled PMOS, input pair and both cross-coupled pairs common-centroid, halves mirrored about the vertical axis, one symmetric clock line | decision at 1 mV within 8 ns, no wrong decision, at the corner's supply and at 1.40 V |
| pindra_rser | 22.22 x 86.25 | the two 50 ohm resistors side by side, 40 um wide, with wide metal to the pins | differential resistance at 20 MHz, 85 to 122 ohm |

Each configuration reports zero DRC errors in KLayout and in Magic (antenna rules are not run)
and an LVS match in netgen. Magic extracts each finger as its own transistor, which made the
system benches about ten times slower, so `scripts/merge_fingers.py` merges the parallel
fingers of a device drawn as one multi-finger transistor and keeps every extracted capacitor
(`make extract`). The trim DAC's units are separate instances in the schematic, each with its
own mismatch draw, and are simulated as extracted. Magic does not extract the junctions of the
followers' isolated wells, so `pindra_analog` carries them beside the core, with the areas and
perimeters of the drawn wells: p-well to deep n-well 451.34 um2 and 89.98 um a follower, deep
n-well to substrate 565.08 um2 and 99.58 um.

![Layout of pindra_amp](doc/pindra_amp_layout.png)

![Layout of pindra_fbnet](doc/pindra_fbnet_layout.png)

<img src="doc/pindra_trim_layout.png" alt="Layout of pindra_trim" height="400"> <img src="doc/pindra_comp_layout.png" alt="Layout of pindra_comp" height="400"> <img src="doc/pindra_rser_layout.png" alt="Layout of pindra_rser" height="400">

## Power-up and modes

The power-on detector holds the logic in reset until the supply passes its reset level (1.22 to
1.38 V on a 10 mV/us ramp, `supply_good`, 8 samples, schematic) and the bias current is present.
It compares a 7.3 Mohm divider with a reference of its own, so it watches the supply on 0.8 to
1.9 uA, also in power-down. The logic then waits 256 clocks (5.12 us at 50 MHz) for the bias and
the loops to settle.

The searches also wait for the detector's supply-good level, because below about 1.5 V at ss and
-40 C the driver's loads leave saturation and a search no longer holds at the final supply. The
level compares a tap of the divider with the Vgs of an NMOS at 0.15 uA copied from the bias,
so it follows the NMOS process and not the resistor corner: 1.55 to 1.57 V at slow, 1.43 to
1.44 V at fast, and 1.42 to 1.57 V over every crossing (`supply_good`, 8 samples, schematic).
A search starts once supply_ok has been high for 16 clocks, which on a fast ramp overlaps the
power-up wait. So any ramp is supported, from 200 ns to a board's 10 ms. A supply that stalls
below the level keeps ready low. A sag below it and above the reset level drops ready, keeps
the codes at the pins and reruns both searches 16 clocks after the supply is back (`sag`). The
comparator's input pair and cross-coupled PMOS are LVT, so it decides down to 1.40 V at every
corner (its own rows, extracted).

The offset search takes 28 clocks: the 0 dB tap is selected whatever the gain pins say, the
summing nodes are shorted, and six SAR decisions are made four clocks apart. The tuning
follows in 74 clocks. The replica `pindra_tune`, 5.246 units of the bandpass section's R and a
copy of its C with a bank of its own, is charged for two clock periods from a current that
makes its reference across the resistor, and a 6-bit SAR finds the code at which k R C is 40
ns. It runs twice, the second time with the comparator's inputs and the mirror outputs swapped,
and the tune pins take the rounded mean. ready is the done flag of both searches: after a
200 ns supply ramp it rises 7.55 to 8.17 us from the start of the ramp (`modes`). The input must carry
no differential signal from reset until ready rises.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | input, 0.9 V common mode from the source |
| loadp, loadn | out | to the 100 ohm differential load, through the on-chip 50 ohm resistors |
| ibias | in | 100 uA bias current into the chip |
| clk | in | 50 MHz clock of the logic, running in power-down too |
| gain0, gain1 | in | gain setting (0, 4, 8, 12 dB), applied once ready is high |
| pd | in | power-down, high = down; a logic level with no pull of its own, to be driven low in operation |
| cal_req | in | a rising edge asks for new searches once ready is high |
| ready | out | both searches done, pd low and the wake over |
| tune0 to tune5 | out | bank code for the bandpass section, tune5 the MSB |
| vdd, vss | supply | 1.62 to 1.98 V |

Power-down. On pd's rising edge (synchronised by two flops) the logic masks the detector's
bias-good leg and one clock later cuts the bias: vbn and the gain nodes go to vss, the load
gates and the bias pin to vdd, so every analog current stops. The logic keeps its codes. When
pd falls the bias returns, the mask is held 36 clocks (720 ns) while vbn recovers, and ready
rises 44 clocks after the bias returns, without a new search. pd during a search aborts it, and
both searches run again after the wake.

Recalibration on request. A rising edge on cal_req with ready high reruns the offset search
with the 0 dB tap forced and then the tuning; ready is low until both end. Requests during a
search, in power-down or during the wake are ignored. The searches are needed because the
codes drift: with the codes found at -40 C held at 85 C, f0 falls by 5.7% to 18.86 MHz (`recal`, slow).

| Figure (project's rows) | typical | slow | slow_hot | fast | Limit | Bench |
|---|---|---|---|---|---|---|
| Supply current in power-down | 1.35 uA | 1.06 uA | 1.09 uA | 4.36 uA | at most 10 uA at typical | modes |
| ready after pd falls | 0.93 us | 0.93 us | 0.93 us | 0.93 us | at most 1 us | modes |
| Trim and tune codes changed across pd | 0 | 0 | 0 | 0 | 0 | modes |
| Offset at the load after the wake | +0.11 mV | -0.35 mV | -0.12 mV | +0.10 mV | within 3 mV | modes |
| Output impedance while down, 20 MHz | 3.32 kohm | 8.25 kohm | 6.59 kohm | 2.88 kohm | at least 1 kohm | zout_pd |
| Detector current in power-down | 1.12 uA | 0.87 uA | 0.83 uA | 1.48 uA | at most 2 uA | pd_current |
| Bank code found by the chip (search's code) | 26 (26) | 7 (6) | 3 (3) | 54 (54) | within 2, at least 1 from either end | modes |
| f0 at the chip's code | 20.029 MHz (0.15%) | 19.858 MHz (0.71%) | 19.932 MHz (0.34%) | 19.927 MHz (0.37%) | within 3% of 20 MHz | modes |
| Offset after a request at 85 C, calibrated at -40 C |  | -0.12 mV |  |  | within 3 mV, slow | recal |
| f0 after a request at 85 C, tuned at -40 C |  | 19.932 MHz (0.34%) |  |  | within 3%, slow | recal |
| f0 at 85 C with the -40 C code held (printed) |  | 18.865 MHz (5.68%) |  |  |  | recal |

The trim and tune codes survive a gain change and a pd pulse, are searched again on cal_req,
and return to 100000 and are searched again after a power cycle or a supply dip below the
detector's falling trip (1.07 to 1.20 V).

## Running it

`make` and `make test` set themselves up on a fresh machine: when one of the Python packages in
`requirements.txt` (numpy, pytest, gdstk, matplotlib, pinned) cannot be imported, they install
them with `python3 -m pip install -r requirements.txt` before anything else. `.ci/run` installs
from the same file.

The project needs the sign-off command `signoff`, installed on this machine with ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with its flow under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. `signoff run` judges every row of the specification over its corners and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages if missing, builds the logic for d_cosim, draws and extracts the drawn blocks, then runs calibration, AC and HD3 at the typical corner and prints their figures |
| `make test` | what CI runs: the build, the layout, the pytest tests, `signoff run` on each drawn block's configuration and then on `signoff/pindra.toml` |
| `make layout` | writes `build/gds/<block>.gds` of every drawn block from its script in `layout/` |
| `make layout-png` | redraws `doc/<block>_layout.png` for every drawn block from its GDS with KLayout's Python module |
| `make extract` | extracts every drawn block with Magic through `signoff extract` and writes the netlists that the system benches simulate to `build/merged/`, with the fingers merged where the schematic draws one multi-finger device |
| `make crossings` | runs the block benches and the bandpass section's benches at the crossings and rewrites `doc/crossings.rst` (outside CI, about 30 CPU minutes with the replica's search) |
| `make gmid` | writes the gm/ID tables to `build/gmid/` |
| `make plots` | runs `ac`, `loop`, `hd3` and `noise` at the four corners and redraws the plots in `doc/` from them and from the whole run of `make signoff` (needs matplotlib) |
| `make datasheet` | rewrites the results table and the operating-point table of `doc/datasheet.rst`, and the Results table of this README, from the whole run of `make signoff` |
| `make input-cm` | runs `ac`, `hd3` and `cal` at 0.85, 0.9 and 0.95 V of input common mode at the four corners and rewrites `doc/input_cm.csv` (outside CI, 36 runs) |
| `make trends` | runs `ac` at the typical process over temperature and supply and rewrites `doc/trends.csv` and `doc/trends.png` (outside CI, 6 runs) |
| `make logic-verify` | runs the logic's testbench, its reset test and the OpenROAD flow outside signoff |

The block testbenches for the comparator, DAC, detector and bias are in `tests/blocks/`. They
run through the crossings configuration, for example
`signoff sim crossings/pindra_crossings.toml por_tran --corner slow`.

CI (`.ci/run`) installs what the project uses, builds the logic and the layout from source,
runs the pytest tests and `make signoff`. On a clean clone of commit a19fc14 with an empty HOME
on this 8-core machine, with the locked limits beside it, `.ci/run` took 25 min 30 s of wall
time and 113 CPU minutes, inside the 30 minutes aimed at and the 120 CPU minutes allowed, and
exited 0. Every drawn block's configuration passed, and every row of `signoff/pindra.toml`
passed (51 of 51 items). Five of the six planted faults were caught. The uncrossed R3 reads
Q 0.48 at typical and fast but gives no value at slow and slow_hot, so signoff does not count it
as caught; it stands in `signoff/pending`, and the last line is `SIGNOFF OPEN`. The figures in
this README and the datasheet come from the clean-clone run of caf67c7, whose circuits are the
same.

## Documents

- `doc/datasheet.rst` describes Pindra for a designer who uses it, with every row at every corner.
- `doc/design_review.rst` lists the failing cases found in the plan and the fix for each.
- `doc/failures.rst` records the design failures met while building the circuit.
- `doc/crossings.rst` records the crossing runs, with the commit they were made on.
- `signoff/pending` lists every row not met yet and every part not built yet. Every row of the specification is built and met; the rows there are the project's own.
