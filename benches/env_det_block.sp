env_det block: detector alone with the preamplifier input of cg_shaper as load, two tones in antiphase on the cs gates
.param tone=0.13

vdd vdd 0 {vdd}
vshift vshift 0 {vdd}

* each gate sits at vcs_dc with 2.395 and 2.405 ghz on top, n side in antiphase; the envelope peaks at 0, 100 and 200 ns
* 0.13 v per tone is what the cs gates see at the two-tone test level
vpl gp_mid 0 dc {vcs_dc} sin({vcs_dc} {tone} 2.395g 0 0 90)
vph gp_src gp_mid 0 sin(0 {tone} 2.405g 0 0 90)
rgp gp_src gate_p 50
vnl gn_mid 0 dc {vcs_dc} sin({vcs_dc} {-tone} 2.395g 0 0 90)
vnh gn_src gn_mid 0 sin(0 {-tone} 2.405g 0 0 90)
rgn gn_src gate_n 50

xdut gate_p gate_n env envref vdd 0 env_det

* first preamplifier pair of cg_shaper, its 100 ua tail fed from its own supply so idd_ua is the detector's alone
xa1 oe env sp sp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xa2 or envref st sp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrt sp st 0 rsil w=0.5u l=22.5u
xre oe 0 0 rppd w=1u l=25u
xrr or 0 0 rppd w=1u l=25u
itail vshift sp 100u

.control
set wr_singlescale
set wr_vecnames
op
let offset = (v(env) - v(envref)) * 1000
let supply = -i(vdd) * 1e6
echo "offset_mv = $&offset"
echo "idd_ua = $&supply"
echo "env_dc_v = $&v(env)"
save v(gate_p) v(gate_n) v(xdut.srf) v(env) v(envref)
tran 5p 250n 0 5p
wrdata env_det_block.txt v(gate_p) v(gate_n) v(xdut.srf) v(env) v(envref)
.endc
.end
