* Package of the test board, not part of the macro. Every supply and trap pin reaches the board through gold
* bond wires of 1 nH and 0.1 ohm per mm. The package ground is the exposed paddle, soldered to the board's
* ground (node 0), and the vss and trap wires are down-bonds onto it. The RF pins are not here: the baluns'
* model stands for the board and for the RF pins' own wires. The logic pins and itrim are driven through
* 100 ohm or more, against which a wire is negligible, so they are not here either.
*
* Wires per pin, the integration requirements of the datasheet:
*
*   pin      wires  length   to       L        R         current
*   vdd      2      1.0 mm   lead     0.65 nH  0.05 ohm  3 mA, about 18 mA while trimming
*   dvdd     1      1.0 mm   lead     1.0 nH   0.1 ohm   under 1 mA
*   vss      4      0.8 mm   paddle   0.38 nH  0.02 ohm  every return, about 40 mA at P1dB and 2.7 V
*   trap_cs  3      0.5 mm   paddle   0.27 nH  0.02 ohm  the CS pair's second harmonic, tens of mA
*   trap_cg  3      0.5 mm   paddle   0.27 nH  0.02 ohm  the CG gates' second harmonic, a few mA
*   damp_cs  4      0.5 mm   paddle   0.24 nH  0.01 ohm  the CS sources' common-mode damping, a few mA
*
* The wires of one pin run side by side with a mean coupling of 0.3, so n of them make L (1 + 0.3 (n - 1)) / n.
* The current of every pin is far below what one wire carries, so the counts are set by impedance. vss has
* four wires because the cell's even harmonics return through them wherever a trap is detuned. Each trap
* wire is the inductance of a series resonance near 4.8 GHz with its on-chip capacitor, and three short
* wires give a low sqrt(L/C) of 7 to 8 ohm, so each common node stays near 2 ohm or under at 4.8 GHz at the
* kit's cap corners with the wires 10% short or long. damp_cs takes four wires, so that its branch of
* 2.7 ohm and 20 pF on chip stays broad around 2.3 GHz. The trap and damping wires run apart from the vss
* wires, and no coupling between pins is modelled.
*
* The supply pads of the chip, with their ESD diodes, add 0.2 pF each on the chip's side. Without them the
* wires of vdd and dvdd see only the macro's own small capacitance, and the trim bench's transient stopped
* on a time step too small in one mismatch sample at tt_2v5_27c. Each logic input gets the same 0.2 pF
* (logic_pads): without it a pin is 100 ohm on a few gates, a node so fast that the solver stalls once
* chip_vss moves on its wires.
*
* wire scales the length of every wire, for the spread of the bonding.

.subckt bondwire a b
.param length=1 count=1 coupling=0.3
l1 a t1 {1n*length*(1+coupling*(count-1))/count}
r1 t1 b {0.1*length/count}
.ends bondwire

.subckt package vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg damp_cs
.param wire=1
xvdd vdd chip_vdd bondwire length={1.0*wire} count=2
xdvdd dvdd chip_dvdd bondwire length={1.0*wire} count=1
cpadvdd chip_vdd chip_vss 0.2p
cpaddvdd chip_dvdd chip_vss 0.2p
xvss 0 chip_vss bondwire length={0.8*wire} count=4
xtrapcs 0 trap_cs bondwire length={0.5*wire} count=3
xtrapcg 0 trap_cg bondwire length={0.5*wire} count=3
xdampcs 0 damp_cs bondwire length={0.5*wire} count=4
.ends package

.subckt logic_pads adapt_en trim_en half cmp_clk code0 code1 code2 code3 code4 chip_vss
cadapt_en adapt_en chip_vss 0.2p
ctrim_en trim_en chip_vss 0.2p
chalf half chip_vss 0.2p
ccmp_clk cmp_clk chip_vss 0.2p
ccode0 code0 chip_vss 0.2p
ccode1 code1 chip_vss 0.2p
ccode2 code2 chip_vss 0.2p
ccode3 code3 chip_vss 0.2p
ccode4 code4 chip_vss 0.2p
.ends logic_pads
