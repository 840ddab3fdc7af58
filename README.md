# shapacg

shapacg is a differential cascode power-amplifier driver macro for a 2.4 GHz wireless-sensor transceiver on
IHP SG13G2. It delivers at least 12 dBm at 1 dB compression into 50 ohm from a 2.3 to 2.7 V supply. An
sg13_lv common-source pair drives an sg13_hv common-gate pair into an off-chip output balun. The common-gate
bias (vcg) is adaptive: an envelope detector on the CS gates drives a shaper that holds vcg high at low and
mid power and pulls it down near compression. The quiescent current is set by a 5-bit current DAC whose code
is found at test by a successive-approximation search against a reference current from the tester.

```
            input balun (Q=10, off chip)                output balun (Q=10, off chip)
 rf 50 ohm --| |-- rfin_p/n -----------> pa_cell --> rfout_p/n --| |-- 50 ohm load
                          |                ^   ^                      | centre tap to vdd
                          v                |   |
                       env_det - env --> cg_shaper - vcg
                                           ^ adapt_en
                 itrim --> cs_bias - vcs --+ (vcs to pa_cell)
                            | sense_rep, sense_ref
                            v
                         trim_cmp - cmp_out --> sar_trim (SystemVerilog) - code[4:0], half, trim_en --> cs_bias
```

## Results

The figures below come from the `signoff run` of commit e97eff0 in CI on 2026-12-20 (`.ci/run` in a fresh
clone, 28 minutes on 8 cores). Every figure is from the schematic at transistor level: no block is drawn
yet, and the model is not built. The worst value over the corners is given, with the corner where it
occurred. The verdict of that run was SIGNOFF OPEN: every miss is on the list of open items.

| row | limit | worst | where | status |
|---|---|---|---|---|
| P1dB at 2.3 V | at least 12 dBm | 12.46 dBm | ff_2v7_105c | met |
| IMD3 at P1dB - 6 dB, adaptive | at most -30 dBc | -33.05 dBc | tt_2v5_27c | met on the schematic, extraction open |
| IMD3 improvement, adaptive over fixed | at least 4 dB | -2.26 dB | tt_2v5_27c | missed, open |
| PAE at P1dB | at least 20% | 21.97% | ff_2v7_105c | met |
| Iq error after trim, 40 samples per corner | at most 5% | 3.22% | tt_2v5_27c sample 25 | met |
| Iq error before trim (printed) | | 11.03% | | measured |
| peak VDS of the sg13_hv CG at 12 dBm, 2.7 V | at most 3.63 V | 2.96 V | ff_2v7_105c | met |
| peak VDS of the sg13_lv CS at 12 dBm, 2.7 V | at most 1.32 V | 1.25 V | ss_2v3_m40c | met |
| supply current undriven, 2.5 V | at most 28 mA | 14.92 mA | tt_2v5_27c | met |
| Rollett K, 0.1 to 10 GHz, with baluns and at the cell's own ports | at least 1 | 1.020 | ss_2v3_m40c | met |
| abs(Delta), 0.1 to 10 GHz | at most 1 | 0.974 | ss_2v3_m40c | met |
| Iq after a supply ramp, share of 12 mA | 0.5 to 1.5 | 0.925 | ss_2v3_m40c | met |
| whole macro with sar_trim, Iq error after its own trim | at most 5% | 1.19% | tt_2v5_27c | met |
| whole macro with sar_trim, small-signal gain | at least 10 dB | 13.0 dB | ff_2v7_105c | met |
| small-signal gain at the slow corner (stretch) | at least 14 dB | 15.27 dB | ss_2v3_m40c | met |
| IMD3 sideband asymmetry (stretch) | at most 1.5 dB | 0.19 dB | ss_2v3_m40c | met |
| envelope delay at the 10 MHz beat (printed) | 4 ns budget | 8.66 ns | ss_2v3_m40c | missed, open |
| model gain error, logic bench, reset test, flow | | | | not built yet, open |

## Blocks

| block | file | function |
|---|---|---|
| pa_cell | circuits/pa_cell.spice | CS pair of 2 x 20 units of 20 um, CG pair of 2 x 500 um, 1 kohm / 8 pF feedback, input DC blocks, vcs feeds, 10 pF vcg bypass |
| env_det | circuits/env_det.spice | hv source followers on both CS gates and a matched reference follower on vcs, two-pole RC loads |
| cg_shaper | circuits/cg_shaper.spice | pmos level shifters with a threshold resistor, hv pair pulling a replica-cascode level node, pmos follower driving vcg |
| cs_bias | circuits/cs_bias.spice | vgs/r reference with start-up, 5-bit DAC with half step, vcs diode, switched replica of the CS pair, 4 : 1 sense loads, shaper currents |
| trim_cmp | circuits/trim_cmp.spice | clocked preamplifier, delayed StrongARM latch, SR output on dvdd |
| sar_trim | rtl/sar_trim.sv | successive-approximation trim controller with a reloadable code |
| shapacg | circuits/shapacg.spice | top level, wiring only |

The baluns and chokes of the test board are lumped models in benches/baluns.spice, outside the macro.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| rfin_p, rfin_n | input | RF | differential input from the input balun |
| rfout_p, rfout_n | output | RF | CG drains, fed from vdd through the output balun's centre tap |
| vdd | supply | 2.3 to 2.7 V | bias, detector, shaper and output stage |
| dvdd | supply | 1.08 to 1.32 V | comparator output stage and logic |
| vss | ground | | |
| adapt_en | input | dvdd | high: adaptive vcg; low: vcg held at its compression-level value |
| trim_en | input | dvdd | enables the replica for the trim |
| code[4:0] | input | dvdd | DAC code |
| half | input | dvdd | adds half a DAC step; low during the search, high at every other time |
| cmp_clk | input | dvdd | comparator strobe |
| cmp_out | output | dvdd | high when the replica current exceeds four times itrim |
| itrim | input | analog | 3.0 mA reference current from the tester, sunk from the pin during the trim |

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog, Yosys, Python 3 with
NumPy and pytest, and `signoff`, the sign-off command installed on the design machines. `signoff run` judges
every configuration in `signoff/` against the locked limits. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

## Use

From a fresh clone:

    make typical    # the driver at the typical corner: idle current, trim with the logic, one-tone sweep
    make test       # unit tests of the measurement code, then signoff run on every configuration

`.ci/run` installs the Python packages and runs `make test`.
