shapacg start-up from a supply ramp
.include $ROOT/circuits/shapacg.spice
.include $ROOT/benches/baluns.spice
.include $ROOT/benches/package.spice

* supplies ramp from zero in 10 us; every node starts discharged
vdd vdd 0 pwl(0 0 10u {vdd})
vddrf vddrf 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})

* nominal code 11 with the half step, adaptive mode, logic inputs follow dvdd
radapt dvdd adapt_en 100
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

rsrc pri 0 50
xbin pri rfin_p rfin_n ctin balun_in
vctin ctin 0 0
xbout rfout_p rfout_n vddrf sec balun_out
rload sec 0 50

xpkg vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg damp_cs package
xpads adapt_en trim_en half cmp_clk code0 code1 code2 code3 code4 chip_vss logic_pads
xdut rfin_p rfin_n rfout_p rfout_n chip_vdd chip_dvdd chip_vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg damp_cs shapacg

* steps of at most 10 ns: with the package's wires a free step stopped on 'timestep too small' at a smooth
* point of the ramp (a stuck start-up at ss_2v3_m40c, 6.8 us), where reltol 1e-3, trtol 15 or 5 ns steps
* each ran through
.control
tran 20n 50u 0 10n uic
meas tran icell avg i(vddrf) from=45u to=50u
let ratio = -icell / 12m
echo "iq_ratio = $&ratio"
meas tran vref_end find v(xdut.xbias.ra) at=50u
.endc
.end
