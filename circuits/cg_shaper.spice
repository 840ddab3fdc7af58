.subckt cg_shaper env envref vcg ibsh tail lvl vdd vss

* 25 ua mirror from cs_bias
xp0 ibsh ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua diode, l = 2 um so the copies barely move with vdd
xpl1 lsenv ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua each shifter
xcib ibsh vdd cap_cmim w=26u l=26u ; 1 pf holds every copy's vsg through a supply step
xpl2 lsthr ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; same as xpl1

* level shift and threshold
* both inputs move up one pmos vsg so the pair sits near 1.3 v, and the reference side also gets 25 ua x 2 k
xsenv lsenv env vss vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua in 10 um keeps the pole near 1 ghz
xsref lsref envref vss vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matched to xsenv
xrthr lsthr lsref vss rppd w=1u l=7.42u ; 2 k, the knee threshold

* pair
* the env side steals up to the whole tail from the level node once env passes the threshold
xq1 lvl lsenv tail vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 ua tail
xq2 vdd lsthr tail vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; matched to xq1

* level node
* vlvl is the cs drain voltage at rest, so the cg gate sits one replica vgs above it
xpa lvl ibsh vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 200 ua
xrl lvl vss vss rppd w=2u l=34.2u ; 4.5 k, 0.91 v at rest, and a 40 ua steal takes it down 0.18 v

* replica cg device
* a follower from vdd at the density of the cg at rest, so srep = vcg - vgs of the cg
xrep vdd vcg srep vss sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 12 ua/um as the cg at rest
xrs srep vss vss rppd w=2u l=37.7u ; 5 k, about 190 ua

* error amplifier
* a symmetric ota: lv inputs work down to the 0.7 v level of the fast corner, hv cascodes keep their drains
* under 1.2 v, and each side is copied five times into vcg, pulling up and pulling down alike
xpt nt ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua
xnt nt nt vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tail diode
xet etail nt vss vss sg13_lv_nmos w=32u l=0.25u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 200 ua tail, short l for 0.2 v of headroom
xe1 ca srep etail vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; replica side
xe2 cb lvl etail vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; level side
xc1 ea vcas ca vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; cascode
xc2 eb vcas cb vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; cascode
xpc vcas ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua
xk1 vcas vcas k1 vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; two hv vgs, about 1.9 v
xk2 k1 k1 vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; lower diode
xda ea ea vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; replica side diode
xdm nd ea vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; turns the replica side towards the sink
xnd nd nd vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; sink diode
xdb eb eb vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; level side diode, 100 ua keeps the pass gate's pole above 600 mhz

* vcg driver
* at balance both copies carry 0.5 ma and vcg settles where srep equals the level; the pass device may
* run in triode at the slow corner and 2.3 v, where the sink side backs off
xm2 vcg eb vdd vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; five times xdb, 7 ma/v of loop transconductance against 5 pf
xsk vcg nd vss vss sg13_hv_nmos w=60u l=0.45u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u ; five times xnd
.ends cg_shaper
