shapacg datasheet
=================

shapacg is a differential cascode power-amplifier driver macro for 2.4 GHz transceivers on IHP SG13G2. It
delivers at least 12 dBm at 1 dB compression into 50 ohm through an off-chip balun, from a 2.3 to 2.7 V
supply and from -40 to 105 C. An sg13_lv common-source pair drives an sg13_hv common-gate pair. The
common-gate bias (vcg) is adaptive: an envelope detector on the CS gates drives a shaper that holds vcg high
at low and mid power and pulls it down towards compression, so the class-AB CS pair shows no IMD3 bump at
back-off. The quiescent current is trimmed at test to 12 mA by a successive-approximation search of a 5-bit
current DAC against a reference current from the tester, and the code found is reloaded at every power-up.

Block diagram
-------------

::

            input balun (off chip)                       output balun (off chip)
 rf 50 ohm --| |-- rfin_p/n -----------> pa_cell --> rfout_p/n --| |-- 50 ohm load
                          |                ^   ^                      | centre tap to vdd
                          v                |   |
                       env_det - env --> cg_shaper - vcg
                                           ^ adapt_en
                 itrim --> cs_bias - vcs --+ (vcs to pa_cell)
                            | sense_rep, sense_ref
                            v
                         trim_cmp - cmp_out --> sar_trim - code[4:0], half, trim_en --> cs_bias

.. list-table::
   :header-rows: 1
   :widths: 14 60 26

   * - block
     - function
     - view
   * - pa_cell
     - CS pair of 2 x 20 units of 20 um (L 0.13 um), CG pair of 2 x 500 um (L 0.45 um), 1 kohm and 8 pF
       feedback from each CG drain to its CS gate, input DC blocks, vcs feeds, second-harmonic trap
       capacitors at the CS sources and at vcg, each resonating near 4.8 GHz with the bond wires of its own
       pin, and the common-mode damping (80 ohm across the CS trap's plate, a 2.7 ohm and 20 pF branch to
       the pad damp_cs, and 0.3 pF from each drain to a 300 ohm return to vcg)
     - schematic
   * - env_det
     - hv source followers on both CS gates with a two-section RC load, and a matched reference follower
     - drawn, extracted
   * - cg_shaper
     - preamplifier and steering pair comparing env with the reference plus a threshold, a level node, and a
       regulated vcg driver around a replica CG device
     - drawn, extracted
   * - cs_bias
     - VGS/R reference with start-up, 5-bit DAC with a switched half step, vcs diode, switched replica of the
       CS pair, 4 : 1 sense loads, the shaper's steering tail and the fixed-mode share, both set by the
       complement of the code
     - schematic
   * - trim_cmp
     - StrongARM comparator with an SR output on dvdd
     - schematic
   * - sar_trim
     - successive-approximation trim controller, sg13g2 standard cells
     - RTL, routed by the stock OpenROAD flow

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - port
     - direction
     - domain
     - function
   * - rfin_p, rfin_n
     - input
     - RF
     - differential input from the input balun, about 600 ohm, AC coupled on chip
   * - rfout_p, rfout_n
     - output
     - RF
     - CG drains, fed from vdd through the output balun's centre tap; the design load is 150 to 170 ohm
       differential
   * - vdd
     - supply
     - 2.3 to 2.7 V
     - bias, detector, shaper and output stage
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - comparator output stage and logic
   * - vss
     - ground
     -
     - one ground
   * - trap_cs, trap_cg
     - passive
     - package
     - outer plates of the second-harmonic traps at the CS sources and at vcg, each down-bonded to the
       package's paddle by three wires of 0.5 mm, whose 0.27 nH tunes the trap (see Package and
       integration). Neither may be left open
   * - damp_cs
     - passive
     - package
     - outer plate of the common-mode damping branch at the CS sources, down-bonded to the paddle by four
       wires of 0.5 mm (see Package and integration). It must not be left open
   * - adapt_en
     - input
     - dvdd
     - high: adaptive vcg. Low: vcg held at its compression-level value (fixed mode)
   * - itrim
     - input
     - analog
     - 3.0 mA sunk by the tester during the trim; the pin sits about 0.5 V under vdd while it flows
   * - trim_en, code[4:0], half, cmp_clk, cmp_out
     - internal
     - dvdd
     - between sar_trim and the analog blocks

sar_trim, on dvdd:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - clk
     - input
     - trim clock, 5 MHz; one search step takes five periods (1 us)
   * - rst_n
     - input
     - asynchronous reset, active low: code 11, half high, trim_en low, flags low
   * - trim_start
     - input
     - a rising edge starts a search; resynchronised to clk, so it needs no timing
   * - code_in[4:0], code_load
     - input
     - a code stored off chip, taken on the clock edge where code_load is high while no search runs
   * - trim_busy
     - output
     - high during the search
   * - trim_done
     - output
     - high from the end of a search until the next search or code load
   * - trim_sat
     - output
     - high when the search ended at code 0 or 31
   * - code[4:0]
     - output
     - the DAC code held after the search or the load

Modes
-----

In adaptive mode (adapt_en high) vcg sits at vcg high while the drive is small and falls to vcg low as
the drive approaches compression, following the drive's envelope with a lag of under 4 ns. The gain of
the class-AB cell then stays flatter up to compression, and the IMD3 at back-off is lower than with a fixed
vcg. In fixed mode (adapt_en low) vcg is held at vcg low, its compression-level value, at every drive.
Both modes idle at the trimmed quiescent current within the same 5% after one trim in adaptive mode.

The span from vcg high to vcg low follows the trim code. The code is high where the CS devices are slow
and cold, where the cell expands least, and the shaper's steering tail is iu/4 (32 - code), so the span
is about 0.13 V at ss_2v3_m40c (code 19), 0.21 V at tt_2v5_27c (code 11) and 0.26 V at ff_2v7_105c
(code 5). The fixed mode adds a copy of the same tail to the DAC sum, so that both modes idle alike at
every code.

The trim mode is entered by a search of sar_trim. It raises trim_en, which switches on the replica of the
CS pair, its cascode and the sense loads, and draws itrim from the tester. At every other time the
replica is off, and the macro needs no reference current.

Package and integration
-----------------------

Every bench of the macro places it in the package model of benches/package.spice. These bond wires are
requirements of the integration, because the traps and the supply decoupling are tuned to them:

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 16 14 12

   * - pin
     - wires
     - length
     - bonded to
     - inductance
     - resistance
   * - vdd
     - 2
     - 1.0 mm
     - lead
     - 0.65 nH
     - 0.05 ohm
   * - dvdd
     - 1
     - 1.0 mm
     - lead
     - 1.0 nH
     - 0.1 ohm
   * - vss
     - 4
     - 0.8 mm
     - paddle
     - 0.38 nH
     - 0.02 ohm
   * - trap_cs
     - 3
     - 0.5 mm
     - paddle
     - 0.27 nH
     - 0.02 ohm
   * - trap_cg
     - 3
     - 0.5 mm
     - paddle
     - 0.27 nH
     - 0.02 ohm
   * - damp_cs
     - 4
     - 0.5 mm
     - paddle
     - 0.24 nH
     - 0.01 ohm

The inductances take a mutual coupling of 0.3 between the wires of one pin. The figures of this section
come from the traps and stability benches of ``signoff run signoff/shapacg.toml`` on the circuits of
commit 21fac4b. The traps hold the CS sources under 1.7 ohm
and vcg under 1.8 ohm at 4.8 GHz with the wires 10% short or long at every corner. An unbonded trap_cs
leaves the CS sources on the vss wires and the damping branch (2.6 to 3.1 ohm at 4.8 GHz), and an unbonded
trap_cg leaves vcg without any capacitor (44 to 48 ohm), so neither pin may be left open. damp_cs carries
the common-mode damping of the CS sources, and an unbonded damp_cs pad was not run. The supply pads carry
0.2 pF of pad and ESD capacitance on the chip's side of their wires, and the benches give each logic input
the same.

The RF pins reach the baluns directly, and the baluns' model stands for the board and the RF pins' own
wires. From 0.1 to 10 GHz the cell is unconditionally stable with the test board's baluns (least K 1.58),
and at its own RF pins in differential mode (least K 1.024) and in common mode (least K 1.031, with the
drains fed through ideal chokes), so it needs no common-mode termination in that band. Below 0.1 GHz both
the differential and the common mode at its own pins fall to K of 0.40 to 0.53 at 10 MHz, because the DC
blocks and the open CG drains leave the pins nearly reactive. The board must therefore keep the baluns' low
impedance at the RF pins below 0.1 GHz.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/shapacg.toml`` on the circuits of commit 21fac4b, with
the trim bench as it was before that commit's fix, at the three corners tt_2v5_27c (typical, 2.5 V, 27 C),
ss_2v3_m40c (slow, 2.3 V, -40 C, worst-case passives) and ff_2v7_105c (fast, 2.7 V, 105 C, best-case
passives), but those of the trim rows (the quiescent current's error before and after trim), which come
from ``signoff sim`` of trim at each corner at commit 21fac4b. RF figures are read at the 50 ohm load
of the test board, whose baluns have a Q of 10 (1.19 dB of loss in the output balun). Unless a row says
otherwise, pa_cell, cs_bias and trim_cmp are schematics with estimated wire loads, and env_det and
cg_shaper are their extracted layouts. The limits are the specification's, and a row without a limit
is given for information. Every row was met but the model's improvement at ss_2v3_m40c and the largest
sg13_lv drain-source voltage at ff_2v7_105c, which are listed as open, and the run caught its three
planted faults.

RF performance, adaptive mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - parameter
     - condition
     - limit
     - tt
     - ss
     - ff
   * - output P1dB (dBm)
     - vdd 2.3 V
     - at least 12
     - 13.58
     - 13.21
     - 12.88
   * - output P1dB (dBm)
     - corner supply
     -
     - 13.89
     - 13.21
     - 13.44
   * - small-signal gain (dB)
     - corner supply
     -
     - 13.79
     - 14.95
     - 12.49
   * - PAE at P1dB, whole macro's supply (%)
     - corner supply
     - at least 20
     - 25.47
     - 25.79
     - 21.55
   * - IMD3, worse sideband (dBc)
     - 2.395 and 2.405 GHz, total output 6 dB under P1dB
     - at most -30
     - -42.35
     - -40.55
     - -38.69
   * - IMD3 sideband asymmetry (dB)
     - as above
     - at most 1.5 (stretch)
     - 0.74
     - 2.76
     - 2.75
   * - IMD3 in fixed mode (dBc)
     - as above, tt only
     -
     - -36.73
     -
     -
   * - IMD3 improvement over fixed mode (dB)
     - same output, tt only
     - at least 4
     - 5.62
     -
     -
   * - peak VDS of the sg13_hv CG (V)
     - 12 dBm output, 2.7 V, worse mode
     - at most 3.63
     - 2.82
     - 2.90
     - 2.76
   * - peak VDS of the sg13_lv CS (V)
     - 12 dBm output, 2.7 V, worse mode
     - at most 1.32
     - 1.07
     - 0.98
     - 1.13
   * - largest peak VDS of any sg13_hv device of the macro (V)
     - 12 dBm output, 2.7 V, both modes (project row)
     - at most 3.63
     - 2.82
     - 2.90
     - 2.76
   * - largest peak VDS of any sg13_lv device of the macro (V)
     - 12 dBm output, 2.7 V, both modes (project row)
     - at most 1.32
     - 1.23
     - 1.12
     - 1.35 (open)
   * - least Rollett K, differential, through the test board's baluns
     - 0.1 to 10 GHz, both modes
     - above 1
     - 1.64
     - 1.58
     - 1.70
   * - least Rollett K, differential, at the cell's own RF pins
     - 0.1 to 10 GHz, both modes
     - above 1
     - 1.026
     - 1.024
     - 1.026
   * - largest abs(Delta), differential, through the baluns and at the cell's own pins
     - 0.1 to 10 GHz, both modes
     - below 1
     - 0.974
     - 0.974
     - 0.974
   * - least Rollett K, common mode, at the cell's own RF pins
     - 0.1 to 10 GHz, both modes, drains fed through ideal chokes
     - above 1
     - 1.034
     - 1.031
     - 1.035
   * - largest abs(Delta), common mode, at the cell's own RF pins
     - as above
     - below 1
     - 0.789
     - 0.802
     - 0.780

The two-tone figures are read over one beat period after 100 ns of settling, and by the trapezoidal rule
at 10 ps, which puts IMD3 0.10 to 0.21 dB worse than Gear's method at 5 ps (record of the Sign-off
cost).

Outside CI the fixed mode was also run at the other corners (``make twotone-corners`` at commit bdc2144,
on the cell before its common-mode damping, which took the improvement at tt_2v5_27c from 6.44 to
5.73 dB as the two-tone bench then read it, and not made again): -40.59 dBc at ss_2v3_m40c and
-35.56 dBc at ff_2v7_105c, improvements of 2.75 and 6.76 dB, so the slow corner stays under the 4 dB that
the corners are held to (note on adaptive against fixed bias). At tt_2v5_27c the improvement is 4.98 dB
at 2 MHz tone spacing and 5.51 dB at 20 MHz, against 5.34 dB at 10 MHz, read after 30 ns of settling over
whole periods. At 10 MHz it lies between 2.1 and 8.7 dB from 12 to 5 dB under P1dB and turns negative from
4 dB under P1dB up (``make spacing`` on the circuits and benches of commit 1814921,
doc/generated/spacing-tt_2v5_27c.rst). The record took 1 hour 50 minutes on two processes.

Bias, trim and supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - parameter
     - condition
     - limit
     - tt
     - ss
     - ff
   * - supply current, undriven (mA)
     - 2.5 V, after trim
     - at most 28
     - 15.12
     -
     -
   * - quiescent current error after trim (%)
     - worst of 40 mismatch samples, each trimmed at that corner
     - at most 5
     - 2.73
     - 2.44
     - 2.81
   * - the same in fixed mode, one trim in adaptive mode (%)
     - worst of 40 mismatch samples, each trimmed at that corner
     - at most 5
     - 3.26
     - 2.86
     - 3.51
   * - quiescent current error at code 11, before trim (%)
     - worst of 40 mismatch samples
     -
     - 5.42
     - 14.66
     - 14.11
   * - cell current after a supply ramp from zero, share of 12 mA
     - code 11
     - 0.5 to 1.5
     - 1.001
     - 0.896
     - 1.084
   * - quiescent current error, macro with sar_trim acting (%)
     - its own trim, tt only
     - at most 5
     - 0.12
     -
     -
   * - small-signal gain, macro with sar_trim acting (dB)
     - after its own trim
     - at least 10
     - 13.77
     - 15.04
     - 12.56

Envelope path and vcg
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - parameter
     - condition
     - limit
     - tt
     - ss
     - ff
   * - lag of vcg behind the squared drive (ns)
     - 10 MHz beat
     - at most 4
     - 3.69
     - 3.92
     - 3.51
   * - rejection of the 4.8 GHz ripple at env (dB)
     -
     -
     - 17.6
     - 16.5
     - 19.1
   * - vcg high (V)
     - undriven, adaptive mode
     -
     - 2.028
     - 2.004
     - 1.993
   * - vcg low (V)
     - fixed mode
     -
     - 1.814
     - 1.810
     - 1.784
   * - vcg movement with vdd (mV/V)
     - adaptive mode, vdd to vdd + 0.2 V
     - within 100
     - -2.8
     - 12.8
     - -5.1
   * - vcg movement with vdd (mV/V)
     - fixed mode
     - within 100
     - -13.3
     - -3.9
     - -15.3
   * - headroom at which the vcg driver still regulates (V)
     - ss only
     - at most 0.15
     -
     - 0.143
     -
   * - damping of vcg after a 50 mV supply step
     - worse of the two modes
     - at least 0.5
     - 0.59
     - 0.68
     - 0.59

Model and logic
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - parameter
     - condition
     - limit
     - tt
     - ss
     - ff
   * - model gain against the transistors (dB)
     - largest difference, every drive up to P1dB, five held vcg
     - at most 0.5
     - 0.126
     - 0.150
     - 0.097
   * - model AM-PM against the transistors (deg)
     - largest difference over the whole sweep
     -
     - 0.29
     - 0.30
     - 0.21
   * - model P1dB with its envelope path (dBm)
     - corner supply
     - at least 12 (project row)
     - 14.07
     - 13.40
     - 13.65
   * - model IMD3 improvement, adaptive over fixed (dB)
     - model's own P1dB - 6 dB, 10 MHz spacing
     - at least 4 (project row)
     - 6.42
     - 1.09
     - 4.16
   * - model gain against the macro's one-tone sweep (dB)
     - largest difference, every drive up to the macro's P1dB, adaptive mode
     - at most 0.5 (stretch)
     - 0.250
     - 0.156
     - 0.220
   * - failed checks of the SAR logic bench
     - RTL in Icarus
     - 0
     - 0
     -
     -
   * - outputs unknown after reset
     - RTL in Icarus
     - 0
     - 0
     -
     -
   * - violations left by the flow
     - routed sar_trim
     - 0
     - 0
     -
     -
   * - worst setup slack (ns)
     - 200 ns clock, slow and fast corners, 5% derate
     - at least 0
     - 19.10
     -
     -
   * - worst hold slack (ns)
     - as above
     - at least 0
     - 0.125
     -
     -

The model's P1dB lies within 0.21 dB of the transistors' at the corner supply (13.89, 13.21 and 13.44 dBm
in the one-tone bench). On transistors the two-tone bench gives an improvement of 5.62 dB at tt_2v5_27c,
against the model's 6.42 dB. The model's improvement is 1.09 dB at ss_2v3_m40c and 4.16 dB at
ff_2v7_105c, each about 1 dB under its figure before the common-mode damping; the transistors' fixed mode
at those corners was not run on the damped cell (2.75 and 6.76 dB before it, ``make twotone-corners`` at
commit bdc2144). The model leaves out the memory of the CS gates' bias network. Its row is missed at
ss_2v3_m40c, where the transistors miss too (note on adaptive against fixed bias, attempts 6 to 8). The logic and flow figures have no process corner and are entered under tt. The
flow's worst setup slack is that of the 20 ns bound on the release of rst_n at the reset pins. The worst
clocked path, from a tester input, has 158.8 ns of slack and the worst path between registers 197.7 ns
(OpenSTA on the routed database of that run, slow corner).

Typical curves
--------------

The curves are drawn by doc/curves.py (``make curves``) from the run folder of the sign-off run of commit
5da66dc and from ``make model-records`` at commit 630c527, on the same circuits
(doc/generated/model-records.rst), whose fitted model parameters equal those of the sign-off run at every
corner. Transistor curves are those of the sign-off benches; curves labelled model are runs of the
Verilog-A model fitted at that corner. They were not drawn again on the reference of commit 21fac4b;
the tables above give that commit's figures.

.. figure:: curves_onetone.png

   Output power, gain and PAE against available input power, stepped one-tone sweep of the whole macro in
   adaptive mode (transistors), at each corner's supply (solid) and at 2.3 V (dashed).

.. figure:: curves_imd3.png

   IMD3 of the worse sideband against total two-tone output, adaptive and fixed mode, from 20 dB under
   P1dB to P1dB (model). At the specification's test point the model gives -42.3 dBc adaptive and
   -35.8 dBc fixed at tt_2v5_27c, an improvement of 6.5 dB, where the transistors give -41.78 and
   -36.05 dBc, 5.73 dB.

.. figure:: curves_amam.png

   AM-AM and AM-PM against available input power at held vcg values and with the envelope path acting,
   tt_2v5_27c (model).

.. figure:: curves_trim.png

   Quiescent-current error after trim and at the nominal code before it, 40 mismatch samples at each of
   the three corners (transistors).

Trim procedure
--------------

The quiescent current is trimmed once at test, with the macro undriven and in adaptive mode. The quiescent
current holds within 5% at the temperature and supply of the trim. A code found at one temperature does not
hold it within 5% from -40 to 105 C.

1. Apply vdd (2.3 to 2.7 V) and dvdd (1.08 to 1.32 V), hold adapt_en high and the RF input undriven,
   and run clk at 5 MHz.
2. Pulse rst_n low for at least one clock period. sar_trim then holds code 11 with half high.
3. Sink 3.0 mA from itrim. The trimmed current is four times itrim, so the tester's current sets the
   target directly (1% of itrim is 1% of the quiescent current). The pin sits about 0.5 V under vdd
   while the current flows.
4. Raise trim_start and hold it for at least two clock periods. The search starts three or four periods
   after the rising edge, because trim_start is resynchronised, and takes 25 periods (5 us): one step of
   five periods for each bit, the strobe in the last period of each.
5. Wait for trim_done. trim_en falls with it, and itrim may then be removed.
6. Read trim_sat. When it is high the search ended at code 0 or 31, which is what a missing or wrong
   itrim, or a part outside the trim range, gives. Such a part is rejected.
7. Read code[4:0] and store it off chip.

The result is the nearest DAC step to the target, because half is low during the search and high
afterwards. The DAC current is I_u (36 + code + half/2), with steps of 2.1% of it at code 11 and 2.8% at
code 0. The quiescent current follows the DAC current less than in proportion, so the trim corrects a
narrower range of untrimmed errors than the DAC's -30% to +30%, in smaller steps.

Storing and reloading the code
------------------------------

The tester's reference is absent in the field, so the stored code must be reloaded at every power-up:

1. After the supplies are up, pulse rst_n low. The macro idles at code 11, which is within the untrimmed
   spread of the quiescent current.
2. Drive the stored code on code_in[4:0] and raise code_load for one clock period, both set up to the
   rising edge of clk (they are timed with 40 ns of the 200 ns period on the driving side).
3. code and half take the loaded value on that edge; trim_done and trim_sat are cleared.

trim_start and code_load are ignored while a search runs. A trim_start held high through a reset starts
a search right after the reset, so it must be held low in the field.

Behavioural model
-----------------

model/pa_cell_model.va is a Verilog-A model of pa_cell for OpenVAF (``make model`` compiles it to
build/model/pa_cell_model.osdi). Its ports are those of the cell with vcg and vss. Its equations are:

* the drive amplitude a, from the mean square of the differential input through two poles of 0.8 ns;
* the gain in dB and the AM-PM in degrees, each a polynomial of fourth order in s = (a/amax)^2 and of second
  order in vcg, with the output amplitude held constant past amax (the top of the fitted drive);
* an output current advanced by the AM-PM at the carrier, built from the input and its time derivative;
* in adaptive mode (parameter adapt = 1), a vcg that falls from vhigh to vlow along a knee in a and
  follows it through a first-order lag, driving the vcg pin through the shaper's output resistance, which
  the bench reads at the corner with an ac current into vcg (160 to 210 ohm, the loop's 1/(5 gm) of the
  OTA's input pair).

The model bench fits it at each corner from block runs of pa_cell with its detector at five held vcg
values from 1.60 to 2.16 V, with vcs and vcg held behind the output resistances of their drivers and the
bias found at DC with cs_bias and cg_shaper in place. It writes the parameters to pa_cell_model.param in
its run folder, and compares the model with the transistors through the same stepped sweep. The lag of vcg
is set to the envelope bench's delay less that of the detector's poles and is not fitted, since a stepped
sweep does not see it. The model is valid near the 2.4 GHz carrier (its AM-PM uses the carrier frequency),
for drives up to the top of the fitted sweep (3 dBm available), and at the corner of its fit.

The same bench then checks the fitted model against runs that it was not fitted on. The whole macro is
swept in adaptive mode as the one-tone bench drives it, up to the first level past its compression point,
and the model with its own envelope path is swept through the same levels; the largest gain difference up
to the macro's P1dB is printed (gain_error_macro_db). The model also runs the two-tone test of the
specification in both modes: 2.395 and 2.405 GHz, 100 ns of settling and one beat period of 100 ns, at a
total output 6 dB under the model's own P1dB in adaptive mode, read between two runs that bracket it. The
adaptive mode uses the model's envelope path and the fixed mode holds vcg at the macro's fixed-mode value,
so the improvement of adaptive over fixed bias (imd3_gain_db) is known at every corner, where the
transistors' two-tone bench compares the modes at tt_2v5_27c only. All sweeps of this bench use levels of 12 ns read
over 5 ns, and the macro's sweep the trapezoidal rule at 20 ps (note on the cost of the model's block
runs).

Layout
------

env_det and cg_shaper are drawn from the kit's PCells by layout/env_det.py and layout/cg_shaper.py, pass
the kit's DRC and LVS in every sign-off run, and are simulated from their capacitance-only extraction.
sar_trim is placed and routed by the stock OpenROAD flow (flow/) on a 100 um square; its picture is the
routed block of the CI run above. The flow leaves no routing, antenna, slew, capacitance or fanout
violation. The kit's KLayout DRC on the routed block alone (``make drc`` of the flow, run outside CI on
that result) reports only the global density and fill rules of the metals, Activ and GatPoly, which the
chip's fill must meet, and no other rule. The flow's own LVS target fails as installed and was not run.

.. figure:: env_det_layout.png

   env_det.

.. figure:: cg_shaper_layout.png

   cg_shaper.

.. figure:: sar_trim_layout.png

   sar_trim, routed.

Limits of use
-------------

* Supplies: vdd 2.3 to 2.7 V, dvdd 1.08 to 1.32 V. Temperature: -40 to 105 C. The macro was run at the
  three corners of the table in every sign-off run, and once at each crossing of the ranges (slow and
  cold at 2.3 V with best-case passives, fast and hot at 2.3 V with worst-case passives) at commit
  571f368, before the layouts, again on the circuits of commit 456a7df, and on those of commit 1814921
  (note on the crossings of the ranges). At the fast hot crossing the trim now ends at code 31 with trim_sat raised, so a part there is
  rejected by the trim procedure (listed as open).
* Load: 50 ohm through an output balun that presents 150 to 170 ohm differential at the drains, with its
  centre tap on vdd. Other loads, and the load's mismatch, are not characterised.
* Drive: at 12 dBm output and 2.7 V the peak drain-source voltage of every sg13_hv device of the macro
  holds 3.63 V in both modes, and every sg13_lv device holds 1.32 V at tt_2v5_27c and ss_2v3_m40c. At
  ff_2v7_105c, where dvdd is 1.32 V and moves against vss under drive, the sg13_lv gates on dvdd reach
  1.35 V (trim_cmp's output buffer), which is listed as open (note on the drain-source voltages outside
  the RF pair). The figures are the sign-off run of the circuits of 21fac4b. sar_trim's standard cells,
  which run on dvdd, are not part of that run. Driven 6 dB past its P1dB at 2.7 V, the CS drain
  reaches 1.33 V at ff_2v7_105c, so the input should not be driven past compression at the high supply.
* Stability: the cell is unconditionally stable from 0.1 to 10 GHz with the baluns of the test board
  (Q = 10), and at its own RF pins in differential and in common mode, at both vcg levels, with damp_cs
  bonded. Below 0.1 GHz both modes at its own pins are only conditionally stable (Package and
  integration). The margin at the cell's own pins is 0.024 in differential and 0.031 in common mode, on
  the schematic. Baluns of much higher Q, or a source or load far from 50 ohm, are outside what was
  checked.
* Not characterised: noise (ngspice has no periodic noise analysis), harmonics at the output, load
  mismatch, ESD, ageing, and the layout of pa_cell, cs_bias, trim_cmp and the top level, which are
  simulated as schematics with estimated wire loads. Only env_det and cg_shaper are drawn and extracted.
