shapacg with sar_trim acting: trim at test, then two rf levels
.include $ROOT/circuits/shapacg.spice
.include $ROOT/benches/baluns.spice
.include $ROOT/benches/package.spice
.include $ROOT/benches/sar_trim_cosim.spice

* reltol 1e-3 in place of the project's 1e-4: at tt_2v5_27c the code and the trimmed current came out the
* same and the gain 0.012 dB higher, in 58% of the time. steps of at most 0.5 ns: with at most 1 ns, and
* with no limit, a step rejected just after the strobe's clock edge at 3.70 us stopped the cosimulation at
* ss_2v3_m40c (time reversal), where 0.5 ns runs through at every corner; the trim's quiet stretches then
* take steps of 0.5 ns, about two thirds of the run's time points
.option method=gear reltol=1e-3

* supplies
vdd vdd 0 {vdd}
vddrf vddrf 0 {vdd}
vdvdd dvdd 0 {dvdd}

* tester: 5 MHz trim clock, reset, start, and the 3.0 mA reference while it trims
vclk clk_s 0 pulse(0 {dvdd} 100n 0.2n 0.2n 99.8n 200n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 100n 0 100.2n {dvdd})
rrst rst_s rst_n 50
vstart start_s 0 pwl(0 0 200n 0 200.2n {dvdd} 600n {dvdd} 600.2n 0)
rstart start_s trim_start 50
vload load_s 0 0
rload_in load_s code_load 50
rin4 load_s code_in4 50
rin3 load_s code_in3 50
rin2 load_s code_in2 50
rin1 load_s code_in1 50
rin0 load_s code_in0 50
iitrim itrim 0 pwl(0 0 300n 0 310n 3m 5.8u 3m 5.81u 0)
ritrim itrim 0 100k

* adaptive mode
vadapt adapt_s 0 {dvdd}
radapt adapt_s adapt_en 100

* rf: two levels of 15 ns each from 6.5 us, -16 and +2 dBm available, each read over its last 5 ns (12
* periods) after 9 ns to settle, as the one-tone bench reads its levels
bsrc src 0 v = pwl(time, 0, 0, 6.5e-6, 0, 6.501e-6, 0.1002, 6.515e-6, 0.1002, 6.516e-6, 0.7962, 6.53e-6, 0.7962) * sin(6.283185307*2.4e9*time)
rsrc src pri 50
xbin pri rfin_p rfin_n ctin balun_in
vctin ctin 0 0
xbout rfout_p rfout_n vddrf sec balun_out
rload sec 0 50

xlogic clk rst_n trim_start cmp_out code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ code4 code3 code2 code1 code0 half trim_en cmp_clk trim_done trim_sat chip_dvdd chip_vss sar_trim_cosim
xpkg vdd dvdd chip_vdd chip_dvdd chip_vss trap_cs trap_cg damp_cs package
* pad capacitance on adapt_en, the one logic input that comes from the board here; sar_trim drives the rest
cpadadapt_en adapt_en chip_vss 0.2p
xdut rfin_p rfin_n rfout_p rfout_n chip_vdd chip_dvdd chip_vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg damp_cs shapacg

.control
tran 1n 6.53u 0 0.5n
let high = 0.5*v(dvdd)
let code_value = 16*(v(code4) gt high) + 8*(v(code3) gt high) + 4*(v(code2) gt high) + 2*(v(code1) gt high) + (v(code0) gt high)
meas tran code_final find code_value at=6.4u
meas tran half_final find v(half) at=6.4u
meas tran sat_final find v(trim_sat) at=6.4u
meas tran done_final find v(trim_done) at=6.4u
meas tran icell avg i(vddrf) from=6.1u to=6.4u
let iq_error = abs(-icell - 12m) / 12m * 100
echo "iq_error_pct = $&iq_error"
meas tran vout_small rms v(sec) from=6.51u to=6.515u
meas tran vout_high rms v(sec) from=6.525u to=6.53u
let gain = 10*log10(vout_small^2/50/1m) + 16
echo "gain_db = $&gain"
meas tran vcg_small avg v(xdut.vcg) from=6.51u to=6.515u
meas tran vcg_high avg v(xdut.vcg) from=6.525u to=6.53u
let drop = (vcg_small - vcg_high) * 1000
echo "vcg_drop_mv = $&drop"
.endc
.end
