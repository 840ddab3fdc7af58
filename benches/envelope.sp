shapacg envelope path: detector and shaper loaded by the cell, 10 MHz beat
.include $ROOT/circuits/shapacg.spice
.include $ROOT/benches/baluns.spice
.param ad=1 supply={vdd}

vdd vdd 0 {supply}
vddrf vddrf 0 {supply}
vdvdd dvdd 0 {dvdd}
vadapt adapt_s 0 {ad*dvdd}
radapt adapt_s adapt_en 100
rtrim 0 trim_en 100
rclk 0 cmp_clk 100
rhalf dvdd half 100
rc4 0 code4 100
rc3 dvdd code3 100
rc2 0 code2 100
rc1 dvdd code1 100
rc0 dvdd code0 100
ccmp cmp_out 0 25f
ritrim itrim 0 100k

* two tones of -9 dBm each, near the two-tone test level; the envelope peaks at 0, 100 and 200 ns
vlow src mid 0 sin(0 0.2244 2.395g 0 0 90)
vhigh mid 0 0 sin(0 0.2244 2.405g 0 0 90)
rsrc src pri 50
xbin pri rfin_p rfin_n ctin balun_in
vctin ctin 0 0
xbout rfout_p rfout_n vddrf sec balun_out
rload sec 0 50

xdut rfin_p rfin_n rfout_p rfout_n vdd dvdd 0 adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim shapacg

.control
set wr_singlescale
set wr_vecnames
op
let level = v(xdut.vcg)
set vcg_high = "$&level"
alterparam ad = 0
reset
op
let level = v(xdut.vcg)
echo "vcg_low_v = $&level"
echo "vcg_high_v = $vcg_high"
alterparam ad = 1
alterparam supply = {vdd + 0.2}
reset
op
let level = v(xdut.vcg)
set vcg_up = "$&level"
alterparam supply = {vdd}
reset
save v(rfin_p) v(rfin_n) v(xdut.vcg) v(xdut.env) v(xdut.xenv.srf) v(xdut.xshape.lvl)
tran 5p 250n 0 5p
wrdata envelope.txt v(rfin_p) v(rfin_n) v(xdut.vcg) v(xdut.env) v(xdut.xenv.srf) v(xdut.xshape.lvl)
let sensitivity = ($vcg_up - $vcg_high) / 0.2 * 1000
echo "vcg_supply_mv_per_v = $&sensitivity"
.endc
.end
