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

RESULTS_TABLE

## Running it

The project needs the sign-off command `signoff`, installed on this machine with ngspice 45, Verilator and the SKY130 kit under `$PDK_ROOT`. `signoff run` judges every row of the specification over its corners and prints a verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the logic for d_cosim, then runs calibration, AC and HD3 at the typical corner and prints their figures |
| `make test` | what CI runs: the build, the pytest tests and `signoff run signoff/pindra.toml` |
| `make gmid` | writes the gm/ID tables to `build/gmid/` |

Block testbenches for the comparator, DAC and power-on detector are in `tests/blocks/` and run with `ngspice -b` from the project root.

## Documents

- `doc/design_review.rst` lists the failing cases found in the plan and the fix for each.
- `doc/failures.rst` records the design failures met while building the circuit.
- `signoff/pending` lists every row not met yet and every part not built yet.
