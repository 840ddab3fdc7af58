.subckt cg_shaper env envref vcg ibsh tail lvl vdd vss

* 25 ua mirror from cs_bias
xp0 ibsh ibsh vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpl1 lsenv ibsh vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua each shifter
xpl2 lsthr ibsh vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* level shift and threshold
* both inputs move up one pmos vsg so the pair sits near 1 v, and the reference side also gets 25 ua x 4 k
xsenv lsenv env vss vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsref lsref envref vss vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrthr lsthr lsref vss rppd w=1u l=15.1u ; 4 k threshold, about 0.1 v

* pair
* the env side pulls the level node down once env passes the threshold
xq1 lvl lsenv tail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xq2 vdd lsthr tail vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* level node
* a replica cg device on a replica cs drain: lvl = iR * rs + vgs, so vcg - vgs of the cg sits at iR * rs
xpa lvl ibsh vdd vdd sg13_hv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 100 ua
xrep lvl lvl srep vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 12 ua/um as the cg at rest
xrs srep vss vss rppd w=1u l=37.8u ; 9.9 k, 1 v at 100 ua

* vsg cancellation
* the pmos diode drops lvl by one vsg at the follower's density, and the follower adds it back
xpb lvl ibsh vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 50 ua
xpd lvl gf gf vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; one fourteenth of the follower
xpc nc ibsh vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xnc nc nc vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xng gf nc vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; takes the diode's 50 ua

* vcg follower
xpf vcg ibsh vdd vdd sg13_hv_pmos w=280u l=1u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u ; 700 ua
xf vss gf vcg vdd sg13_hv_pmos w=140u l=0.45u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u ; 1/gm near 130 ohm puts the vcg pole above 100 mhz
.ends cg_shaper
