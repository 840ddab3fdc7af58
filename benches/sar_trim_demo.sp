sar_trim co-simulation with a behavioural comparator

.param dvdd=1.2
.param iunit=0.25m
.option noinit

.include $ROOT/benches/sar_trim_cosim.spice

* supplies
vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* tester clock, 5 MHz, first rising edge at 100 ns
vclk clk_src 0 pulse(0 {dvdd} 100n 0.2n 0.2n 99.8n 200n)
rclk clk_src clk 50

* reset, then load code 7, then start the search
vrst rst_src 0 pwl(0 0 150n 0 150.2n {dvdd})
rrst rst_src rst_n 50

vload load_src 0 pwl(0 0 420n 0 420.2n {dvdd} 620n {dvdd} 620.2n 0)
rload load_src code_load 50

vcode_hi code_hi_src 0 0
rcode_in4 code_hi_src code_in4 50
rcode_in3 code_hi_src code_in3 50
vcode_lo code_lo_src 0 pwl(0 0 300n 0 300.2n {dvdd} 800n {dvdd} 800.2n 0)
rcode_in2 code_lo_src code_in2 50
rcode_in1 code_lo_src code_in1 50
rcode_in0 code_lo_src code_in0 50

vstart start_src 0 pwl(0 0 1050n 0 1050.2n {dvdd} 1450n {dvdd} 1450.2n 0)
rstart start_src trim_start 50

xtrim clk rst_n trim_start cmp_out code_in4 code_in3 code_in2 code_in1 code_in0
+ code_load code4 code3 code2 code1 code0 half trim_en cmp_clk trim_done trim_sat
+ dvdd vss sar_trim_cosim

* bias dac and replica, current in mA as a voltage
* the replica only conducts with trim_en high and settles with 100 ns
bsteps steps 0 v = (v(code4) > dvdd/2 ? 16 : 0) + (v(code3) > dvdd/2 ? 8 : 0)
+ + (v(code2) > dvdd/2 ? 4 : 0) + (v(code1) > dvdd/2 ? 2 : 0)
+ + (v(code0) > dvdd/2 ? 1 : 0) + (v(half) > dvdd/2 ? 0.5 : 0)
brep replica_raw 0 v = v(trim_en) > dvdd/2 ? 1k*iunit*(36 + v(steps)) : 0
rrep replica_raw replica 1k
crep replica 0 100p

* four times the reference, in dac steps above the 36-step base
vtarget target 0 11.4
bref reference 0 v = 1k*iunit*(36 + v(target))

* comparator stand-in
* the decision is tracked while cmp_clk is high and held while it is low,
* which is what the StrongARM and its SR latch give at cmp_out
bdecide decision 0 v = 0.5*dvdd*(1 + tanh((v(replica) - v(reference))/5m))
sstrobe decision held cmp_clk vss strobe
chold held 0 50f
.model strobe sw vt={dvdd/2} vh=50m ron=1k roff=1e12
bcmp cmp_src 0 v = 0.5*dvdd*(1 + tanh((v(held) - dvdd/2)/20m))
rcmp cmp_src cmp_out 50

.control
* the icarus shim runs one search per ngspice process, so other references
* are given on the command line (ngspice -b -D target=11.6 ...)
if $?target
  alter vtarget dc = $target
end
tran 1n 8u

let high = v(dvdd)/2
let code_value = 16*(v(code4) gt high) + 8*(v(code3) gt high) + 4*(v(code2) gt high) + 2*(v(code1) gt high) + (v(code0) gt high)

meas tran code_loaded find code_value at=0.95u
meas tran half_search max v(half) from=1.6u to=6.4u
meas tran code_end find code_value at=7.9u
meas tran half_end find v(half) at=7.9u
meas tran sat_end find v(trim_sat) at=7.9u
meas tran done_end find v(trim_done) at=7.9u
meas tran target_steps find v(target) at=7.9u

let half_during = half_search gt high[0]
let half_final = half_end gt high[0]
let sat = sat_end gt high[0]
let done = done_end gt high[0]
let error_steps = code_end + 0.5*half_final - target_steps

echo
echo "target = $&target_steps steps"
echo "code_loaded = $&code_loaded"
echo "half_during_search = $&half_during"
echo "code_final = $&code_end"
echo "sat = $&sat"
echo "half_final = $&half_final"
echo "done = $&done"
echo "error = $&error_steps steps"
.endc

.end
