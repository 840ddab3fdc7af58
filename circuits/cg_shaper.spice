.subckt cg_shaper env envref vcg ibsh tail vdd vss

* copies of cs_bias's reference
* ibsh is the gate of the reference's own pmos mirror, so no nmos bias line lies between a supply step and the levels
xcib ibsh vdd cap_cmim w=26u l=26u ; 1 pf holds every copy's vsg through a supply step
xpp sp ibsh vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 100 ua first tail

* preamplifier
* three resistively loaded lv pmos pairs with a gain near 2 to 4 each, short for speed, so the steering pair
* turns over within 10 to 35 mv of env at every corner
* the reference side's source resistor sets the threshold
xa1 oe env sp sp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; env side, own well at the pair's source, every terminal under 0.8 v
xa2 or envref st sp sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; reference side
xrt sp st vss rsil w=0.5u l=22.5u ; 330 ohm at 27 c, a threshold near 20 mv of env, rsil so that the knee moves up when hot and down when cold
xre oe vss vss rppd w=1u l=25u ; 6.5 k, 0.33 v at 50 ua
xrr or vss vss rppd w=1u l=25u ; same as xre
xpp2 sb ibsh vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 100 ua second tail
xb1 pe or sb sb sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; follows env
xb2 pr oe sb sb sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; follows the reference
xrpe pe vss vss rppd w=1u l=30u ; 7.8 k, 0.39 v at 50 ua
xrpr pr vss vss rppd w=1u l=30u ; same as xrpe
xpp3 sc ibsh vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 100 ua third tail
xg1 qr pe sc sc sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; drives the level side of the steering pair
xg2 qe pr sc sc sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; drives the far side
xrqe qe vss vss rppd w=1u l=17u ; 4.4 k, a gain near 2 at the fast corner and a light load for the second stage
xrqr qr vss vss rppd w=1u l=17u ; same as xrqe

* steering pair
* its tail is a copy of cs_bias's tail sink, which is off in fixed mode; the reference side feeds the
* level node, so a rising env moves the tail away from it
* the pair's well is on vdd, so its body effect keeps xq1 saturated with its drain on the level node and its
* gate near 0.3 v, where in a well on ss xq1 ran in triode at the fast hot corner and xq2 took most of the tail at rest
xtd tail tail vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 40 ua diode on cs_bias's tail sink
xtt ss tail vdd vdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; steering tail
xq1 lvl qr ss vdd sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; feeds the level node while env is low, 20 um to load the third stage lightly
xq2 vss qe ss vdd sg13_hv_pmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; takes the tail once env passes the threshold

* level node
* the level is the cs drain voltage at rest, so the cg gate sits one replica vgs above it
* a supply step reaches the level through xpa's drain-to-well junction, so xpa feeds it through a
* cascode in its own well, and a plate on the cascode's source returns the step's charge to ground
xpa pa ibsh vdd vdd sg13_hv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 160 ua
xpk lvl pcg pa pa sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; cascode, its source near 1.6 v
xcpa pa vss cap_cmim w=26u l=26u ; 1 pf
xpb pcg ibsh vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 100 ua, so the cascode gate is stiff against a supply step
xnb pcg pcg vss vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; cascode gate near 0.6 v, so xpk stays saturated at the fast corner and xpa at the slow one
* the load is mostly rsil: its +3100 ppm/k lifts the level where the cs needs more headroom at its crest
* (hot, fast) and lowers it where vcg nears vdd (cold, slow), against the reference's own process spread
xrl lvl lm vss rppd w=2u l=2u ; 0.3 k
xrls lm vss vss rsil w=0.5u l=35.5u b=9 ; 4.6 k, 0.82 v from xpa alone (vcg low) and 1.01 v with the steering tail (vcg high)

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
xm2 vcg eb vdd vdd sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; five times xdb, 7 ma/v of loop transconductance against about 6 pf of bypass and cg gates
xsk vcg nd vss vss sg13_hv_nmos w=60u l=0.45u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u ; five times xnd
.ends cg_shaper
