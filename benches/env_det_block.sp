env_det block: detector alone with its level-shifter load, two tones in antiphase on the cs gates
.param tone=0.13

vdd vdd 0 {vdd}
vshift vshift 0 {vdd}
vvcs vcs_s 0 {vcs_dc}
rvcs vcs_s vcs 50

* each gate sits at vcs with 2.395 and 2.405 ghz on top, n side in antiphase; the envelope peaks at 0, 100 and 200 ns
* 0.13 v per tone is what the cs gates see at the two-tone test level
vpl gp_mid 0 dc {vcs_dc} sin({vcs_dc} {tone} 2.395g 0 0 90)
vph gp_src gp_mid 0 sin(0 {tone} 2.405g 0 0 90)
rgp gp_src gate_p 50
vnl gn_mid 0 dc {vcs_dc} sin({vcs_dc} {-tone} 2.395g 0 0 90)
vnh gn_src gn_mid 0 sin(0 {-tone} 2.405g 0 0 90)
rgn gn_src gate_n 50

xdut gate_p gate_n vcs env envref vdd 0 env_det

* level shifters of cg_shaper, biased near their 25 ua from their own supply so idd_ua is the detector's alone
xsenv lsenv env 0 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
rsenv vshift lsenv 60k
xsref lsref envref 0 vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
rsref vshift lsref 60k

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
