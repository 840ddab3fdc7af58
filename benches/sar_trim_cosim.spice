.subckt sar_trim_cosim clk rst_n trim_start cmp_out
+ code_in4 code_in3 code_in2 code_in1 code_in0 code_load
+ code4 code3 code2 code1 code0 half trim_en cmp_clk trim_done trim_sat
+ dvdd vss

* half-supply reference
* thresholds and output levels track the dvdd and vss pins rather than the
* dvdd parameter, as a standard cell would
bmid mid 0 v = 0.5*(v(dvdd) + v(vss))

* start-up reset edge
* vvp misses a reset that is already low at time zero, because its
* processes only start waiting after the inputs are set, so rst_n is
* seen high until 0.5 ns and low until 1 ns before it follows the pin
vstartup startup 0 pwl(0 0 0.5n 0 0.51n 1 1n 1 1.01n 2)
brst_n rst_n_seen 0 v = v(startup) < 0.5 ? 1 : v(startup) < 1.5 ? -1 : v(rst_n, mid)

* input receivers
ain [%vd(clk mid) %v(rst_n_seen) %vd(trim_start mid) %vd(cmp_out mid)
+ %vd(code_in4 mid) %vd(code_in3 mid) %vd(code_in2 mid) %vd(code_in1 mid)
+ %vd(code_in0 mid) %vd(code_load mid)]
+ [d_clk d_rst_n d_trim_start d_cmp_out
+ d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_code_load]
+ receiver
.model receiver adc_bridge in_low=0 in_high=0

cclk clk vss 2f
crst_n rst_n vss 2f
ctrim_start trim_start vss 2f
ccmp_out cmp_out vss 2f
ccode_in4 code_in4 vss 2f
ccode_in3 code_in3 vss 2f
ccode_in2 code_in2 vss 2f
ccode_in1 code_in1 vss 2f
ccode_in0 code_in0 vss 2f
ccode_load code_load vss 2f

* logic
* vectors follow the port order of sar_trim (inputs, then outputs, buses
* msb first), which is how the ivlng shim maps them
* place one instance per ngspice process, because libvvp holds a single
* simulation and a second instance crashes ngspice
* ngspice lowercases the sim_args path, so the project root must not
* contain capital letters
alogic [d_clk d_rst_n d_trim_start d_cmp_out
+ d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0 d_code_load]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_trim_en d_cmp_clk
+ d_trim_busy d_trim_done d_trim_sat]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_trim.vvp"]
+ delay=0.1n

* output drivers
adrv [d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_trim_en d_cmp_clk
+ d_trim_done d_trim_sat]
+ [n_code4 n_code3 n_code2 n_code1 n_code0 n_half n_trim_en n_cmp_clk
+ n_trim_done n_trim_sat]
+ driver
.model driver dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=0.2n t_fall=0.2n

bcode4 s_code4 0 v = v(vss) + v(n_code4)*v(dvdd, vss)
bcode3 s_code3 0 v = v(vss) + v(n_code3)*v(dvdd, vss)
bcode2 s_code2 0 v = v(vss) + v(n_code2)*v(dvdd, vss)
bcode1 s_code1 0 v = v(vss) + v(n_code1)*v(dvdd, vss)
bcode0 s_code0 0 v = v(vss) + v(n_code0)*v(dvdd, vss)
bhalf s_half 0 v = v(vss) + v(n_half)*v(dvdd, vss)
btrim_en s_trim_en 0 v = v(vss) + v(n_trim_en)*v(dvdd, vss)
bcmp_clk s_cmp_clk 0 v = v(vss) + v(n_cmp_clk)*v(dvdd, vss)
btrim_done s_trim_done 0 v = v(vss) + v(n_trim_done)*v(dvdd, vss)
btrim_sat s_trim_sat 0 v = v(vss) + v(n_trim_sat)*v(dvdd, vss)

rcode4 s_code4 code4 300
rcode3 s_code3 code3 300
rcode2 s_code2 code2 300
rcode1 s_code1 code1 300
rcode0 s_code0 code0 300
rhalf s_half half 300
rtrim_en s_trim_en trim_en 300
rcmp_clk s_cmp_clk cmp_clk 300
rtrim_done s_trim_done trim_done 300
rtrim_sat s_trim_sat trim_sat 300

ccode4 code4 vss 2f
ccode3 code3 vss 2f
ccode2 code2 vss 2f
ccode1 code1 vss 2f
ccode0 code0 vss 2f
chalf half vss 2f
ctrim_en trim_en vss 2f
ccmp_clk cmp_clk vss 2f
ctrim_done trim_done vss 2f
ctrim_sat trim_sat vss 2f

.ends sar_trim_cosim
