.subckt pa_cell rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg vss trap_cs trap_cg damp_cs

* common source, p side
* twenty separate 20 um units make 400 um, so each unit draws its own mismatch like the replica's
xcsp00 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 00 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp01 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 01 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp02 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 02 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp03 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 03 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp04 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 04 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp05 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 05 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp06 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 06 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp07 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 07 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp08 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 08 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp09 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 09 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp10 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 10 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp11 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 11 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp12 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 12 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp13 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 13 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp14 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 14 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp15 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 15 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp16 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 16 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp17 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 17 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp18 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 18 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsp19 mid_p gate_p source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 19 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers

* common gate, p side
xcgp rfout_p vcg mid_p vss sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u ; 60 ua/um at the 30 ma crest keeps vgs near 1.3 v

* feedback and input, p side
xrfbp rfout_p fb_p vss rppd w=2u l=7.4u ; 1 k shunt feedback sets gain near 15 db and the input near 600 ohm
xcfbp fb_p gate_p cap_cmim w=73u l=73u ; 8 pf keeps the feedback acting down to 20 mhz, where the bare cell was only conditionally stable
xcinp rfin_p gate_p cap_cmim w=45u l=45u ; 3 pf input dc block, 22 ohm at 2.4 ghz
xrbp vcs gate_p vss rppd w=1u l=19u ; 5 k feed keeps the vcs node off the rf path
cwp mid_p vss 30f ; cs to cg strap

* common source, n side
* twenty separate 20 um units make 400 um, so each unit draws its own mismatch like the replica's
xcsn00 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 00 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn01 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 01 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn02 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 02 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn03 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 03 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn04 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 04 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn05 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 05 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn06 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 06 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn07 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 07 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn08 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 08 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn09 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 09 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn10 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 10 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn11 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 11 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn12 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 12 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn13 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 13 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn14 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 14 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn15 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 15 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn16 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 16 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn17 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 17 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn18 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 18 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers
xcsn19 mid_n gate_n source vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 19 of twenty; minimum l for gm at 2.4 ghz, 5 um fingers

* common gate, n side
xcgn rfout_n vcg mid_n vss sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u ; 60 ua/um at the 30 ma crest keeps vgs near 1.3 v

* feedback and input, n side
xrfbn rfout_n fb_n vss rppd w=2u l=7.4u ; 1 k shunt feedback sets gain near 15 db and the input near 600 ohm
xcfbn fb_n gate_n cap_cmim w=73u l=73u ; 8 pf keeps the feedback acting down to 20 mhz, where the bare cell was only conditionally stable
xcinn rfin_n gate_n cap_cmim w=45u l=45u ; 3 pf input dc block, 22 ohm at 2.4 ghz
xrbn vcs gate_n vss rppd w=1u l=19u ; 5 k feed keeps the vcs node off the rf path
cwn mid_n vss 30f ; cs to cg strap

* source strap
rstrap source vss 0.05 ; estimate: two 20 um straps of metal3 to metal5, about two squares each, and their via arrays

* second-harmonic traps
* each plate resonates with the three bond wires of its pin, 0.27 nh
* the cs plate is tuned about 9% under 4.8 ghz, so the sources see a little inductance at 4.8 ghz at every
* corner; the two-tone imd3 is lowest there and several db higher where the trap turns capacitive
* the vcg trap's plate is the old vcg bypass, so the vcg driver sees the same load at the envelope
xtrapcs source tcs cap_cmim w=58u l=58u ; 5.1 pf, 7 ohm of sqrt(l/c) with the wires
rtcs tcs trap_cs 0.25 ; estimate: plate feed, topvia1 arrays and 150 um of 20 um topmetal2 to the pad
xtrapcg vcg tcg cap_cmim w=52u l=52u ; 4.1 pf, 8 ohm of sqrt(l/c) with the wires
rtcg tcg trap_cg 0.25 ; estimate: plate feed, topvia1 arrays and 150 um of 20 um topmetal2 to the pad

* common-mode damping
* between the cs trap's resonance with the vss wires and its own, the sources are capacitive and the pair's
* common-mode input resistance is negative. the parts below give that mode loss where the trap cannot, and
* leave the differential mode and the trap's short at 4.8 ghz nearly as they were
xrdcs source tcs vss rppd w=4u l=1u ; 80 ohm across the cs plate damps its resonance with the vss wires, 0.5 ohm more at 4.8 ghz
xrdmp source dmp vss rsil w=20u l=6.5u ; 2.7 ohm, with the route, the 20 pf and the four wires of damp_cs a series branch of q near 1.2 at 2.3 ghz
xcdmp dmp dmq cap_cmim w=115u l=115u ; 20 pf dc block of the damping branch
rdmq dmq damp_cs 0.25 ; estimate: plate feed, topvia1 arrays and 150 um of 20 um topmetal2 to the pad
xccmp rfout_p cmd cap_cmim w=14u l=14u ; 0.3 pf, the drains' common mode into vcg, which damps the supply pads' resonance near 8.5 ghz
xccmn rfout_n cmd cap_cmim w=14u l=14u ; 0.3 pf, the other half; cmd is a virtual ground in differential mode
xrcm cmd vcg vss rppd w=2u l=2u ; 300 ohm, the loss of that path; 60 ohm took the damping of vcg's own loop to 0.5 at ss
.ends pa_cell
