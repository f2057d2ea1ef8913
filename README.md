# Pindra

Pindra is a self-calibrating differential line driver and variable-gain amplifier for the IF path of a radio on SKY130. It drives a 100 ohm differential load through two on-chip 50 ohm series resistors, with four gain settings of 0, 4, 8 and 12 dB. At every power-up it trims its own output offset with a 6-bit current DAC, searched by a SAR in SystemVerilog.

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
  pindra_por:   supply and bias good -> rst_n of pindra_ctrl
```

| Block | File | Contents |
|---|---|---|
| pindra_amp | `spice/pindra_amp.spice` | input pair, PMOS loads, tail resistor, compensation caps, followers and their sinks |
| pindra_cmfb | `spice/pindra_cmfb.spice` | output common-mode sense and error amplifier on the load gates |
| pindra_fbnet | `spice/pindra_fbnet.spice` | Rin, tapped Rf strings, tap switches, calibration short |
| pindra_trim | `spice/pindra_trim.spice` | 6-bit current-steering trim DAC with a half-LSB cell |
| pindra_comp | `spice/pindra_comp.spice` | PMOS-input StrongARM comparator with SR latch |
| pindra_bias | `spice/pindra_bias.spice` | bias mirror reference and output common-mode reference |
| pindra_por | `spice/pindra_por.spice` | power-on detector |
| pindra_ctrl | `rtl/pindra_ctrl.sv` | power-up wait, SAR, gain decode, comparator enable |
| pindra_analog | `spice/pindra_analog.spice` | every analog block, the series resistors, estimated wire loads |
| pindra | `spice/pindra.spice` | pindra_analog with the logic in d_cosim, bridges and kit buffers |

## Results at the typical corner

Every figure below is from the schematic (estimated wire loads, no layout yet), simulated by
`signoff run signoff/pindra.toml` in ngspice 45 at tt, 1.8 V and 27 C unless the row says
otherwise. The bench that made each figure is named in the last column.

| Figure | Typical | Limit | Bench |
|---|---|---|---|
| Gain into the matched load at 20 MHz, 0 dB, after calibration | -5.97 dB | -6.5 to -5.5 dB | cal |
| Closed-loop -3 dB bandwidth, 0 dB | 639 MHz | at least 300 MHz | ac |
| Bandwidth at 4, 8 and 12 dB | 520, 390, 270 MHz | | ac |
| Gain steps at 20 MHz | 4.05 to 4.15 dB | 4 +- 0.5 dB | ac |
| Loop phase margin, 0 dB (Middlebrook) | 60.3 deg | at least 50 deg | loop |
| Loop unity-gain frequency, 0 dB | 378 MHz | | loop |
| Loop gain at 20 and 60 MHz | 22.7 dB, 16.6 dB | | loop |
| Common-mode loop phase margin | 76.3 deg | at least 45 deg | cmloop |
| HD3, 20 MHz, 300 mVppd at the load, 1.62 V | -53.2 dBc | at most -40 dBc | hd3 |
| Supply power after calibration | 22.4 mW | at most 28 mW | cal |
| Trim code with no mismatch | 31 of 63 | | cal |
| Output common mode after the ramp | 542 mV (538 to 543 mV over corners) | 525 to 575 mV | startup |
| Trimmed offset after a 10 us ramp, slow corner, 2 samples | 0.13 to 0.43 mV | within 3 mV | startup |
| Common-mode settling after a 10 us ramp | settled before the ramp ends | at most 1000 ns | startup |

The trimmed offset is judged at the slow corner (ss, 1.62 V) at -40 and 85 C over 8
fixed-seed mismatch samples. In that run of `cal` the untrimmed offset at the load was -1.98
to 0.86 mV and the trimmed offset -0.29 to 0.43 mV, with every code at least 22 away from
either end. The same run met every row of the specification on transistors at the slow
(ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners as well; the worst figures were
-6.74 dB of gain and 3.74 dB of step at slow, and 60.3 deg of phase margin at typical.

![Closed-loop response](doc/closed_loop_typical.png)

![Calibration transient](doc/calibration_typical.png)

The two plots are written by `scripts/plots.py` from the runs that `make` leaves in `build/`.

## Power-up

The power-on detector holds the logic in reset until the supply passes 1.44 to 1.54 V (over
tt, ss and ff at -40 and 85 C) and the bench current is present. The logic then waits 256
clocks (5.12 us at 50 MHz), which outlasts a supply ramp of up to 10 us from 0 V, so the
search always runs at the final supply. Calibration itself takes 28 clocks: the 0 dB tap is
selected whatever the gain pins say, the summing nodes are shorted, and six SAR decisions
are made four clocks apart. The input must carry no differential signal from reset until
ready rises, about 5.7 us after the detector trips.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | input, 0.9 V common mode from the source |
| loadp, loadn | out | to the 100 ohm differential load, through the on-chip 50 ohm resistors |
| ibias | in | 100 uA bias current into the chip |
| clk | in | 50 MHz calibration clock |
| gain0, gain1 | in | gain setting (0, 4, 8, 12 dB), applied once ready is high |
| ready | out | calibration done |
| vdd, vss | supply | 1.62 to 1.98 V |

## Running it

The project needs the sign-off command `signoff`, installed on this machine with ngspice 45, Verilator and the SKY130 kit under `$PDK_ROOT`. `signoff run` judges every row of the specification over its corners and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim, then runs calibration, AC and HD3 at the typical corner and prints their figures |
| `make test` | what CI runs: the build, the pytest tests and `signoff run signoff/pindra.toml` |
| `make gmid` | writes the gm/ID tables to `build/gmid/` |
| `make plots` | redraws the two plots in `doc/` from the runs of `make` (needs matplotlib) |

Block testbenches for the comparator, DAC and power-on detector are in `tests/blocks/` and run with `ngspice -b` from the project root.

## Documents

- `doc/design_review.rst` lists the failing cases found in the plan and the fix for each.
- `doc/failures.rst` records the design failures met while building the circuit.
- `signoff/pending` lists every row not met yet and every part not built yet.
