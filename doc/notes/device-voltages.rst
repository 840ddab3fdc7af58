Drain-source voltages outside the RF pair
=========================================

The specification holds the peak drain-source voltage of every device to 110% of its rating at 12 dBm
output and 2.7 V. The ``vdspeak`` bench read only the cascode, and the locked rows name the CS and CG
devices. Read at every sg13_lv and sg13_hv device of the macro (rows ``vds_lv_all`` and ``vds_hv_all``,
signoff sim of vdspeak at each corner on the circuits of 521dfd5), two groups of sg13_lv devices were past
1.32 V:

.. list-table::
   :header-rows: 1

   * - device
     - tt_2v5_27c
     - ss_2v3_m40c
     - ff_2v7_105c
   * - cs_bias xr1, the sg13_lv nmos of the VGS/R reference
     - 1.431 V
     - 1.573 V
     - under 1.32 V
   * - gates on dvdd (cs_bias's code, trim_en and adapt_en inverters, trim_cmp's clock inverter, hold
       latch and output buffer)
     - 1.23 V
     - 1.12 V
     - 1.350 V (trim_cmp's xout_p)

Every sg13_hv device stayed under 2.90 V.

Causes
------

* xr1's drain is the gate of xr2, one sg13_hv VGS above the 0.47 V across the reference resistor, so it
  sat at 1.4 to 1.6 V at DC whether driven or not.
* At ff_2v7_105c dvdd is 1.32 V, the sg13_lv limit itself. Under drive the chip's vss bounces on its wires
  (16 mV at 4.8 GHz), and on chip only the pad's 0.2 pF ties dvdd to vss behind its 1 nH wire, which
  resonates near 9 GHz: the chip's dvdd moved from 1.27 to 1.34 V against vss.

The reference: the diode, landed
--------------------------------

xr1c, a diode-connected twin of xr2 at the same current and source level, between rb and xr1's drain, so
xr1 runs at 0.42 to 0.54 V of drain. Its VGS is then 30 mV higher at 25 uA (drain-induced barrier
lowering of the 1 um device), so xr1 is 2.8 um wide and the resistor 74 um long: the DC code search
lands on the same code at every corner as before, at the corner's own supply (11, 19 and 5) and at 2.7 V
(10, 17 and 5), and the reference's current is within 0.5% of what it was at each corner (from -40 to
105 C at tt it falls 5.3%, where it fell 4.5%).

The first time, on the circuits of 521dfd5 with only this change, it was left out because ``signoff sim``
of twotone gave an IMD3 sideband asymmetry of 0.74, 2.76 and 2.75 dB at tt, ss and ff, where 0.58, 1.16
and 1.81 dB were listed. That row is a stretch row and gates nothing, while xr1 missed a binding row by
up to 19%, so the diode landed at commit 21fac4b. Its sign-off run read xr1 at 0.48, 0.54 and 0.42 V and
held every binding row at every corner where it held before (``vds_lv_all`` at 1.23 and 1.12 V at tt and
ss, the gates on dvdd now the worst sg13_lv devices there); the asymmetry is as above.

The same run missed the trimmed quiescent current in one sample, 6.8% low (sample 29 at ss_2v3_m40c). The
circuit was not at fault: the trim bench reruns a strobe step that stops with 'timestep too small', and
the rerun, started straight after the stopped transient, kicked vcs by 50 mV in its first nanosecond and
strobed the comparator high at code 16, where sense_rep sat 32 mV above itrim at DC. A reset before the
rerun gives the settled decision; with it the sample trims to code 20 (0.35% low), and ``signoff sim`` of
trim at each corner on 21fac4b gave at most 2.73, 2.44 and 2.81% (3.26, 2.86 and 3.51% in fixed mode).

The gates on dvdd: three attempts, left out
-------------------------------------------

1. Decoupling alone, at ff_2v7_105c with ideal capacitors between the chip's dvdd and vss (one driven run
   each): with 20, 60 and 100 pF the rail still peaked at 1.3204, 1.3206 and 1.3214 V, because the
   capacitor rings with the wire and the DC margin under 1.32 V is only the vss wires' drop of under
   1 mV; trim_cmp's output, loaded off the chip's rail, still reached 1.336 V. No capacitor holds an
   sg13_lv device across a supply that sits at its limit.
2. Every gate on dvdd sg13_hv (commit be6bd60): the code and adapt_en inverters as hv inverters, trim_cmp's
   SR latch and first buffer moved to vdd and its clock inverter and output buffer hv, and trim_en on one
   hv pull-down against a 5 uA pull-up in place of the inverter and cross-coupled shifter. The sign-off run
   of be6bd60 met both device rows at every corner (sg13_lv 1.068, 0.98 and 1.144 V, all in the CS pair;
   sg13_hv 2.816, 2.899 and 2.760 V), but missed ``stability_cm_k`` at ss_2v3_m40c (0.820 near 8.8 GHz,
   where 1.031 held) and moved the listed IMD3 sideband asymmetry at ff_2v7_105c from 1.81 to 2.53 dB.
   On the way, an hv latch on dvdd, and an hv trim_en inverter feeding the cross-coupled shifter, each
   left the operating point of one mismatch sample of the trim bench at ss_2v3_m40c unsolved (samples 12
   and 22 of 40; gmin and source stepping and the transient start all failed); the single pull-down
   solved all 40.
3. The same with 20 pF and 7 ohm from dvdd to vss, which damps the dvdd pin's resonance near 9 GHz (commit
   00628bc): ``stability_cm_k`` held again (1.034, 1.031 and 1.035), the IMD3 improved at tt_2v5_27c and
   ss_2v3_m40c (-42.85 and -41.69 dBc, asymmetry 0.27 and 0.81 dB), but at ff_2v7_105c the asymmetry was
   2.65 dB (signoff sim of twotone at each corner). The damping network alone on the circuits of 521dfd5
   gave 2.66 dB there; the circuits of 521dfd5 as they were gave 1.81 dB, and with 1 fF more on itrim's or
   sense_rep's wire 1.82 and 1.87 dB, so the change is the circuit's and not the solver's.

Attempts 2 and 3 moved the listed IMD3 asymmetry at ff_2v7_105c by over a tenth of its figure, and the
gates on dvdd miss by about 2%, so they are left out: ``vds_lv_all`` stays open at ff_2v7_105c alone
(1.347 V, trim_cmp's output buffer, in the sign-off run of 21fac4b), listed in signoff/pending. The
sideband balance of the two-tone bench follows small changes of the bias and of the dvdd pin's impedance
(a 0.5% change of the reference, or the dvdd damping alone, moves it by about 1 dB at ff and ss), while
1 fF more on an idle wire moves it by under 0.06 dB.
