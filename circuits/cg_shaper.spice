.subckt cg_shaper env envref vcg ibsh tail lvl vdd vss

* 25 ua mirror from cs_bias
xp0 ibsh ibsh vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua diode, l = 1 um for mirror accuracy
xpl1 lsenv ibsh vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua each shifter
xpl2 lsthr ibsh vdd vdd sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; same as xpl1

* level shift and threshold
* both inputs move up one pmos vsg so the pair sits near 1.4 v, and the reference side also gets 25 ua x 2 k
xsenv lsenv env vss vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua in 10 um keeps vsg near 0.8 v and the pole near 1 ghz
xsref lsref envref vss vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matched to xsenv
xrthr lsthr lsref vss rppd w=1u l=7.42u ; 2 k, a 50 mv threshold puts the knee near 8 db below p1db in drive

* pair
* the env side pulls the level node down once env passes the threshold
xq1 lvl lsenv tail vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 120 ua tail
xq2 vdd lsthr tail vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matched to xq1

* level node
* a replica cg device on a replica cs drain: lvl = iR * rs + vgs, so vcg - vgs of the cg sits at iR * rs
xpa lvl ibsh vdd vdd sg13_hv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u ; 400 ua, so the level node's 2.5 k charges the follower's gate in about 1 ns
xrep lvl lvl srep vss sg13_hv_nmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 12 ua/um as the cg at rest
xrs srep vss vss rppd w=2u l=18.77u ; 2.48 k, 1 v at 400 ua

* vsg cancellation
* the pmos diode drops lvl by one vsg at the follower's density, and the follower adds it back
xpb lvl ibsh vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 50 ua
xpd lvl gf gf vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; one twentieth of the follower
xpc nc ibsh vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 50 ua for the sink of the pmos diode
xnc nc nc vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; sink diode, the same 10/1 as xng
xng gf nc vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; takes the diode's 50 ua

* vcg follower
xpf vcg ibsh vdd vdd sg13_hv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; 1 ma
xf vss gf vcg vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; 1/gm near 100 ohm puts the vcg pole near 150 mhz with the 10 pf bypass
.ends cg_shaper
