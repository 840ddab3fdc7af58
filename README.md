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

The figures below come from `signoff run signoff/shapacg.toml` on the circuits of commit 21fac4b with the
trim bench as it was before that commit's fix, but those of the trim rows, which come from `signoff sim` of
trim at each corner at commit 21fac4b. Every row that was measured was met at every corner, but the
project's model row at ss_2v3_m40c and the project row on every sg13_lv device's drain-source voltage at
ff_2v7_105c, which are listed in `signoff/pending`, and the three planted faults were caught. env_det and
cg_shaper are simulated from their extracted layouts in every bench of the driver, with the package of
the test board; the other blocks are schematics. The worst value over the corners is given, with the
corner where it occurred.

| row | limit | worst | where | status |
|---|---|---|---|---|
| P1dB at 2.3 V | at least 12 dBm | 12.88 dBm | ff_2v7_105c | met |
| IMD3 at P1dB - 6 dB, adaptive | at most -30 dBc | -38.69 dBc | ff_2v7_105c | met |
| IMD3 improvement, adaptive over fixed | at least 4 dB | 5.62 dB | tt_2v5_27c | met |
| PAE at P1dB | at least 20% | 21.55% | ff_2v7_105c | met |
| Iq error after trim, 40 samples per corner, each trimmed at that corner | at most 5% | 2.81% | ff_2v7_105c sample 20 | met |
| Iq error in fixed mode after the same trim, 40 samples per corner | at most 5% | 3.51% | ff_2v7_105c sample 33 | met |
| Iq error before trim (printed) | | 14.66% | ss_2v3_m40c | measured |
| peak VDS of the sg13_hv CG at 12 dBm, 2.7 V | at most 3.63 V | 2.90 V | ss_2v3_m40c | met |
| peak VDS of the sg13_lv CS at 12 dBm, 2.7 V | at most 1.32 V | 1.13 V | ff_2v7_105c | met |
| largest peak VDS of any sg13_hv device of the macro at 12 dBm, 2.7 V (project row) | at most 3.63 V | 2.90 V | ss_2v3_m40c | met |
| largest peak VDS of any sg13_lv device of the macro at 12 dBm, 2.7 V (project row) | at most 1.32 V | 1.35 V | ff_2v7_105c | missed, listed |
| supply current undriven, 2.5 V | at most 28 mA | 15.12 mA | tt_2v5_27c | met |
| Rollett K, 0.1 to 10 GHz, differential, through the baluns and at the cell's own RF pins | at least 1 | 1.024 | ss_2v3_m40c | met |
| abs(Delta), 0.1 to 10 GHz, differential, through the baluns and at the cell's own RF pins | at most 1 | 0.974 | ss_2v3_m40c | met |
| Rollett K, 0.1 to 10 GHz, common mode at the cell's own RF pins (project row) | at least 1 | 1.031 | ss_2v3_m40c | met |
| abs(Delta), 0.1 to 10 GHz, common mode at the cell's own RF pins (project row) | at most 1 | 0.802 | ss_2v3_m40c | met |
| Iq after a supply ramp, share of 12 mA | 0.5 to 1.5 | 0.896 | ss_2v3_m40c | met |
| whole macro with sar_trim, Iq error after its own trim | at most 5% | 0.12% | tt_2v5_27c | met |
| whole macro with sar_trim, small-signal gain | at least 10 dB | 12.56 dB | ff_2v7_105c | met |
| envelope lag from rfin to vcg at the 10 MHz beat | at most 4 ns | 3.92 ns | ss_2v3_m40c | met |
| vcg movement with vdd, both modes | within 100 mV/V | -15.3 mV/V | ff_2v7_105c | met |
| headroom at which the vcg driver still regulates | at most 0.15 V | 0.143 V | ss_2v3_m40c | met |
| damping of vcg after a supply step, both modes | at least 0.5 | 0.59 | tt_2v5_27c and ff_2v7_105c | met |
| small-signal gain at the slow corner (stretch) | at least 14 dB | 14.95 dB | ss_2v3_m40c | met |
| IMD3 sideband asymmetry (stretch) | at most 1.5 dB | 2.76 dB | ss_2v3_m40c | missed, printed |
| gain of the Verilog-A model against the transistors, every drive up to P1dB | at most 0.5 dB | 0.150 dB | ss_2v3_m40c | met |
| P1dB of the model with its envelope path, corner supply | at least 12 dBm | 13.40 dBm | ss_2v3_m40c | met |
| improvement of the model's adaptive over its fixed mode (project row) | at least 4 dB | 1.09 dB | ss_2v3_m40c | missed, listed |
| gain of the model against the macro's own sweep (stretch) | at most 0.5 dB | 0.250 dB | tt_2v5_27c | met |
| failed checks of the SAR logic bench | 0 | 0 | | met |
| unknown outputs after reset | 0 | 0 | | met |
| violations left by the OpenROAD flow | 0 | 0 | | met |
| setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 19.10 ns and 0.125 ns | | met |

The envelope path's allocations per node are printed as stretch rows: the detector's source (0.66 ns
against 0.5 ns), env (1.78 ns against 1.7 ns) and the shaper's level node (2.97 ns against 2.5 ns) are
over their shares at ss_2v3_m40c, and the whole path is within its 4 ns. At its own RF pins the cell is
stable in common mode as well as in differential mode from 0.1 to 10 GHz, through the common-mode damping
at its CS sources and drains (note on the common-mode stability of the cell). Below 0.1 GHz it is only
conditionally stable at its own pins (K 0.40 at 10 MHz, stretch row stability_low), which the gate
network of the next stage must address. The two-tone figures are read over one beat period after 100 ns
of settling, by the trapezoidal rule at 10 ps, which put IMD3 0.10 to 0.21 dB worse than Gear's method at
5 ps (record of the sign-off cost).

Sign-off misses its own budget on the machines it now runs on, which are about 2.3 times slower than the
one the budget was set on: `.ci/run` of commit 37d7b53 took 56 minutes 21 seconds and 349.1 core-minutes
against 150, and under its load the two-tone jobs took 17.9 to 20.6 minutes and the one-tone jobs up to
16.2 minutes against the 15 that a job may take, so the twotone, onetone, system and envelope time-outs
are 20 to 25 minutes (signoff_budget in `signoff/pending`, note on the sign-off time-outs).

The transistors' fixed mode at ss_2v3_m40c and ff_2v7_105c (`make twotone-corners`) was last run at
commit bdc2144, before the common-mode damping: 2.75 and 6.76 dB of improvement, against the model's
2.02 and 5.43 dB then (1.09 and 4.16 dB now). The slow corner misses the 4 dB that the corners are held
to after the attempts recorded in doc/notes/imd3-adaptive-gain.rst. Runs outside CI are recorded in doc/:
the linearity map of pa_cell, the crossings of the ranges (where the CS device peaks at 1.33 V when driven
6 dB past P1dB at ff_2v7_105c and 2.7 V, and where the trim ends at code 31 at the fast hot crossing, both
listed as open), the model's long records, the tone spacing and the cost of sign-off, each made on the
circuits that it names. doc/datasheet.rst is the reference manual, with the package, the trim procedure
and the main curves.

## Blocks

| block | file | view | function |
|---|---|---|---|
| pa_cell | circuits/pa_cell.spice | schematic | CS pair of 2 x 20 units of 20 um, CG pair of 2 x 500 um, 1 kohm / 8 pF feedback, input DC blocks, vcs feeds, second-harmonic trap capacitors at the CS sources and vcg (5.1 and 4.1 pF, resonating near 4.8 GHz with the bond wires of trap_cs and trap_cg), common-mode damping (80 ohm across the CS trap's plate, 2.7 ohm and 20 pF to damp_cs, 0.3 pF from each drain to a 300 ohm return to vcg) |
| env_det | circuits/env_det.spice, layout/env_det.py | drawn, extracted | hv source followers on both CS gates with 2.5 kohm loads, a matched reference follower on the gates' common mode, two-section RC filters |
| cg_shaper | circuits/cg_shaper.spice, layout/cg_shaper.py | drawn, extracted | two-stage lv pmos preamplifier, pmos steering pair on a cascoded level node of rsil, replica CG follower, symmetric OTA driving a pmos pass device and an nmos sink on vcg |
| cs_bias | circuits/cs_bias.spice | schematic | vgs/r reference with start-up, 5-bit DAC with half step, vcs diode, switched replica of the CS pair, 4 : 1 sense loads, the shaper's steering tail and the fixed-mode share, both iu/4 or iu/5 times (32 - code) |
| trim_cmp | circuits/trim_cmp.spice | schematic | clocked preamplifier, delayed StrongARM latch, SR output on dvdd |
| sar_trim | rtl/sar_trim.sv, flow/ | RTL, routed | successive-approximation trim controller with a reloadable code, placed and routed on sg13g2 cells by the stock OpenROAD flow |
| pa_cell model | model/pa_cell_model.va | Verilog-A | gain, compression and AM-PM against drive and vcg, and a first-order envelope path to vcg, fitted at each corner by the model bench |
| shapacg | circuits/shapacg.spice | schematic | top level, wiring and estimated wire loads of the undrawn nets |

The drawn blocks have their own configurations (signoff/env_det.toml, signoff/cg_shaper.toml) with DRC, LVS,
capacitance-only extraction, a row on the block alone and a planted layout fault, and the driver's benches
simulate their extracted netlists. The baluns and chokes of the test board are lumped models in
benches/baluns.spice, outside the macro.

## Package

The macro is bonded as every bench of the driver models it (benches/package.spice): vdd by two wires of
1.0 mm, dvdd by one wire of 1.0 mm, vss by four wires of 0.8 mm to the paddle, trap_cs and trap_cg by
three wires of 0.5 mm each to the paddle, and damp_cs by four wires of 0.5 mm to the paddle, about 1 nH
and 0.1 ohm per mm. The two trap wires are the inductance of the second-harmonic traps, tuned near 4.8 GHz
with the on-chip capacitors, and the damp_cs wires close the common-mode damping branch of the CS sources.
The RF pins go straight to the baluns, which must keep a low impedance below 0.1 GHz, where the cell at
its own pins is only conditionally stable (datasheet, Package and integration).

## Ports

| port | direction | domain | function |
|---|---|---|---|
| rfin_p, rfin_n | input | RF | differential input from the input balun |
| rfout_p, rfout_n | output | RF | CG drains, fed from vdd through the output balun's centre tap |
| vdd | supply | 2.3 to 2.7 V | bias, detector, shaper and output stage |
| dvdd | supply | 1.08 to 1.32 V | comparator output stage and logic |
| vss | ground | | |
| trap_cs, trap_cg | passive | package | outer plates of the second-harmonic traps at the CS sources and at vcg, each bonded to the package's paddle by three wires of 0.5 mm; neither may be left open |
| damp_cs | passive | package | outer plate of the common-mode damping branch at the CS sources, bonded to the paddle by four wires of 0.5 mm; it may not be left open |
| adapt_en | input | dvdd | high: adaptive vcg; low: vcg held at its compression-level value |
| trim_en | input | dvdd | enables the replica for the trim |
| code[4:0] | input | dvdd | DAC code |
| half | input | dvdd | adds half a DAC step; low during the search, high at every other time |
| cmp_clk | input | dvdd | comparator strobe |
| cmp_out | output | dvdd | high when the replica current exceeds four times itrim |
| itrim | input | analog | 3.0 mA reference current from the tester, sunk from the pin during the trim |

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout with the PDK's PCells, OpenVAF
for the Verilog-A model, Icarus Verilog, Yosys with its slang front end, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME` (default /opt/orfs/flow), Python 3 with NumPy, pytest and matplotlib, and `signoff`, the
sign-off command installed on the design machines. `signoff run` judges
every configuration in `signoff/` against the locked limits. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.

## Use

From a fresh clone:

    make typical    # the driver at the typical corner: idle current, trim with the logic, one-tone sweep
    make test       # unit tests of the measurement code, the layouts, then signoff run on every configuration

`make typical` runs its three benches side by side and prints each as it ends, in about 6 minutes. It
leaves out the stretch row gain_slow, which is held at ss_2v3_m40c alone and which `signoff sim` would
otherwise print as missed at tt_2v5_27c.
`.ci/run` installs the Python packages and runs `make test`. Longer records are make targets whose results
are kept in doc/ with the command that made them:

    make cellmap       # gain and phase of pa_cell against drive at six held vcg values
    make model-records # the fitted model's IMD3 against output in both modes, and AM-AM and AM-PM against vcg
    make spacing       # the driver's two-tone in both modes at 2, 10 and 20 MHz tone spacing, and against output
    make twotone-corners # the driver's two-tone in both modes at ss_2v3_m40c and ff_2v7_105c
    make flow          # sar_trim through the stock OpenROAD flow, in build/flow
    make curves        # the datasheet's curves, from a sign-off run and the model records
    make crossings     # shortest bench of each block at the crossings of the ranges, and the overdrive case
    make pictures      # the committed pictures of the layouts
