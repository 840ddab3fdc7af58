shapacg envelope path: detector and shaper loaded by the cell, 10 MHz beat
.include $ROOT/circuits/shapacg.spice
.include $ROOT/benches/baluns.spice
.include $ROOT/benches/package.spice
.param ad=1 supply={vdd}

* reltol 1e-3 in place of the project's 1e-4: at tt_2v5_27c the lags moved by at most 0.005 ns, the
* ripple rejection by 0.2 dB and the operating points not at all, in three quarters of the time
.option method=gear reltol=1e-3

vdd vdd 0 {supply}
vddrf vddrf 0 {supply}
vdvdd dvdd 0 {dvdd}
vadapt adapt_s 0 {ad*dvdd}
radapt adapt_s adapt_en 100
rtrim 0 trim_en 100
rclk 0 cmp_clk 100
rhalf dvdd half 100
* code 11, the trim's code at tt_2v5_27c, at every corner; the slow corner trims near 19, where the
* steering tail and the span are smaller and vcg high sits 0.07 v lower, so the dropout read here is the harder case
rc4 0 code4 100
rc3 dvdd code3 100
rc2 0 code2 100
rc1 dvdd code1 100
rc0 dvdd code0 100
ccmp cmp_out 0 25f
ritrim itrim 0 100k

* two tones of -9 dBm each, near the two-tone test level; the envelope peaks at 0 and 100 ns
vlow src mid 0 sin(0 0.2244 2.395g 0 0 90)
vhigh mid 0 0 sin(0 0.2244 2.405g 0 0 90)
rsrc src pri 50
xbin pri rfin_p rfin_n ctin balun_in
vctin ctin 0 0
xbout rfout_p rfout_n vddrf sec balun_out
rload sec 0 50

xpkg vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg damp_cs package
xpads adapt_en trim_en half cmp_clk code0 code1 code2 code3 code4 chip_vss logic_pads
xdut rfin_p rfin_n rfout_p rfout_n chip_vdd chip_dvdd chip_vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg damp_cs shapacg

.control
set wr_singlescale
set wr_vecnames

* levels and supply sensitivity in both modes
op
let level = v(xdut.vcg)
set vcg_high = "$&level"
let headroom = v(vdd) - v(xdut.vcg)
echo "vcg_headroom_v = $&headroom"
alterparam supply = {vdd + 0.2}
reset
op
let sensitivity = (v(xdut.vcg) - $vcg_high) / 0.2 * 1000
echo "vcg_supply_mv_per_v = $&sensitivity"
alterparam ad = 0
alterparam supply = {vdd}
reset
op
let level = v(xdut.vcg)
set vcg_low = "$&level"
alterparam supply = {vdd + 0.2}
reset
op
let sensitivity = (v(xdut.vcg) - $vcg_low) / 0.2 * 1000
echo "vcg_supply_fixed_mv_per_v = $&sensitivity"
echo "vcg_high_v = $vcg_high"
echo "vcg_low_v = $vcg_low"

* dropout of the vcg driver in adaptive mode
* the supply falls in 20 mv steps from 0.4 v above vcg high; the driver has dropped out where the
* error between the replica and the level has moved 10 mv from its value at the top of the sweep
alterparam ad = 1
set reference = 1e9
set dropout = 0
foreach offset 0.40 0.38 0.36 0.34 0.32 0.30 0.28 0.26 0.24 0.22 0.20 0.18 0.16 0.14 0.12 0.10 0.08 0.06 0.04 0.02
  let supply_now = $vcg_high + $offset
  set supply_value = "$&supply_now"
  alterparam supply = $supply_value
  reset
  op
  let error = v(xdut.xshape.srep) - v(xdut.xshape.lvl)
  let headroom = v(vdd) - v(xdut.vcg)
  set last_headroom = "$&headroom"
  if $reference > 1e8
    set reference = "$&error"
  end
  let moved = abs(error - $reference)
  if $dropout = 0
    if moved > 0.01
      set dropout = "$&headroom"
    end
  end
end

* a driver that never drops out within the sweep is given the last headroom, an upper bound
if $dropout = 0
  set dropout = $last_headroom
end
echo "vcg_dropout_v = $dropout"

* envelope response at the beat
alterparam supply = {vdd}
reset
save v(rfin_p) v(rfin_n) v(xdut.vcg) v(xdut.env) v(xdut.xenv.srf) v(xdut.xshape.lvl) v(chip_vss)
tran 10p 150n 0 10p
wrdata envelope.txt v(rfin_p) v(rfin_n) v(xdut.vcg) v(xdut.env) v(xdut.xenv.srf) v(xdut.xshape.lvl) v(chip_vss)
.endc
.end
