shapacg idle supply current
.include $ROOT/circuits/shapacg.spice
.include $ROOT/benches/baluns.spice
.include $ROOT/benches/package.spice

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* logic inputs at rest: adaptive mode, nominal code 11 with the half step, no trim
vadapt adapt_s 0 {dvdd}
radapt adapt_s adapt_en 100
vtrim trim_s 0 0
rtrim trim_s trim_en 100
vclk clk_s 0 0
rclk clk_s cmp_clk 100
vhalf half_s 0 {dvdd}
rhalf half_s half 100
vc4 c4s 0 0
rc4 c4s code4 100
vc3 c3s 0 {dvdd}
rc3 c3s code3 100
vc2 c2s 0 0
rc2 c2s code2 100
vc1 c1s 0 {dvdd}
rc1 c1s code1 100
vc0 c0s 0 {dvdd}
rc0 c0s code0 100
ccmp cmp_out 0 25f

* tester reference off, 100 k source resistance
ritrim itrim 0 100k

* rf ports terminated, no drive
rsrc pri 0 50
xbin pri rfin_p rfin_n ctin balun_in
vctin ctin 0 0
vddrf vddrf 0 {vdd}
xbout rfout_p rfout_n vddrf sec balun_out
rload sec 0 50

xpkg vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg damp_cs package
xpads adapt_en trim_en half cmp_clk code0 code1 code2 code3 code4 chip_vss logic_pads
xdut rfin_p rfin_n rfout_p rfout_n chip_vdd chip_dvdd chip_vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg damp_cs shapacg

.control
tran 10n 20u
meas tran ivdd avg i(vdd) from=15u to=20u
meas tran idvdd avg i(vdvdd) from=15u to=20u
meas tran icell avg i(vddrf) from=15u to=20u
let idd_total = -(ivdd + idvdd + icell) * 1000
echo "idd_ma = $&idd_total"
meas tran vcg_idle avg v(xdut.vcg) from=15u to=20u
meas tran vcs_idle avg v(xdut.vcs) from=15u to=20u
.endc
.end
