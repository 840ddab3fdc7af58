.subckt env_det gate_p gate_n env envref vdd vss

* rf followers
* both cs gates drive one source node, so it rectifies full wave at 4.8 ghz
xfp vdd gate_p srf vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 20 ff on each cs gate, wide for a low source impedance
xfn vdd gate_n srf vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; same as xfp
xlrf srf vss vss rppd w=1u l=9.6u ; 2.5 k discharges srf within 0.35 ns of the beat, the followers idle just below cut-off

* reference follower without rf
* its gate sits at the common mode of the cs gates, so env - envref rejects their common-mode drift
xcm1 gate_p gcm vss rppd w=1u l=38u ; 10 k, light against the gate node
xcm2 gate_n gcm vss rppd w=1u l=38u ; the fundamental cancels at gcm, and gcm moves with the gates as fast as srf does
* two instances match the pair above in width and in the load they share
xrp vdd gcm sref vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; one half of the reference follower
xrn vdd gcm sref vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; other half, separate for layout matching
xlref sref vss vss rppd w=1u l=9.6u ; same 2.5 k load as the rf followers

* two-pole load
xr1rf srf m1rf vss rppd w=1u l=12u ; 3.2 k and 80 ff per section, 0.9 ns of loaded delay and 38 db at 4.8 ghz
xc1rf m1rf vss cap_cmim w=7.3u l=7.3u ; 80 ff
xr2rf m1rf env vss rppd w=1u l=12u ; second section
xc2rf env vss cap_cmim w=7.3u l=7.3u ; 80 ff

xr1ref sref m1ref vss rppd w=1u l=12u ; the reference path has the same filter, so env and envref lag alike
xc1ref m1ref vss cap_cmim w=7.3u l=7.3u ; 80 ff
xr2ref m1ref envref vss rppd w=1u l=12u ; second section
xc2ref envref vss cap_cmim w=7.3u l=7.3u ; 80 ff
.ends env_det
