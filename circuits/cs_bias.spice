.subckt cs_bias vcs vcg sense_rep itrim ibsh itail trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd vss

* vgs/r reference, 25 ua
* 2.8/1 um runs near its zero-tc point at 25 ua: the current falls 5.3% from -40 to 105 c at tt, of which
* rppd's 170 ppm/k gives 2.5%. xr1's drain sits one xr1c vgs below rb (1.4 to 1.6 v, past the sg13_lv
* limit of 1.32 v), at 0.42 to 0.54 v over the corners
xr1 rx ra vss vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; its vgs sets the current
xr1c rb rb rx vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; xr2's twin at the same current and source level, so its vgs cancels xr2's
xr2 ibsh rb ra vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; hv, its drain sits near vdd - vsg
xrref ra vss vss rppd w=1u l=74u ; 19.2 k, 0.47 v / 25 ua with xr1 at 0.5 v of drain, where its vgs is 30 mv above that at 1.4 v
xr3 ibsh ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; long pmos pair for the 1 : 1 mirror, its gate is also the shaper's bias (ibsh)
xr4 rb ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; same as xr3

* start-up
xs1 su vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 1 ua pull-up
xs2 su rb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; overpowers xs1 once rb is up
xs3 ibsh su vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the mirror gate down until xs2 releases it

* nmos bias line
xr5 nb ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; copies the 25 ua to the nmos bias line
xnb nb nb vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 25 ua, four dac units
cnb nb vss 20f ; estimated wire, the bias line runs to every sink

* current dac, unit 6.25 ua
* i = iu (36 + code + half/2) into a 1 : 3.17 pmos mirror; the lv switches sit under hv sinks, so code is driven straight from dvdd
xd0 dsum nb db vss sg13_hv_nmos w=90u l=2u ng=36 as=17.85p ad=17.1p ps=109.3u pd=103.7u ; 36 units
xw0 db dvdd vss vss sg13_lv_nmos w=54u l=0.13u ng=36 as=10.71p ad=10.26p ps=71.28u pd=67.68u ; always on, same drop as the switches
xd1 dsum nb d1 vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; one unit
xw1 d1 code0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; switch sized for the same drop per unit as xw0
xd2 dsum nb d2 vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; two units
xw2 d2 code1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; two switch units
xd3 dsum nb d3 vss sg13_hv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; four units
xw3 d3 code2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u ; four switch units
xd4 dsum nb d4 vss sg13_hv_nmos w=20u l=2u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u ; eight units
xw4 d4 code3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u ; eight switch units
xd5 dsum nb d5 vss sg13_hv_nmos w=40u l=2u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; sixteen units
xw5 d5 code4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u ; sixteen switch units
xdh dsum nb dh vss sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; half unit
xwh dh half vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; half switch unit for the half-width sink
xm1 dsum dsum vdd vdd sg13_hv_pmos w=31.5u l=1u ng=2 as=10.71p ad=5.985p ps=64.36u pd=32.26u ; 1 : 3.17, the cell runs 20% above ten diodes because its cs sees 1 v, not 0.55 v
xm2 vcs dsum vdd vdd sg13_hv_pmos w=100u l=1u ng=8 as=22.75p ad=19p ps=128.6u pd=103u ; 1 ma at code 11 with half

* fixed-mode share
* vcg low puts the cell's cs drains one span lower, which costs iq in proportion to the span, so in fixed mode
* a copy of the steering tail, iu/5 (32 - code), is added to the dac sum: 9% of it at tt_2v5_27c, 5% at
* ss_2v3_m40c and 13% at ff_2v7_105c
xf0 dsum nb f0 vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, iu/5 = 1.25 ua, always on
xf1 dsum nb f1 vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, code bit 0 low
xfs1 f1 cb0 fs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch of the unit
xf2 dsum nb f2 vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two units, code bit 1 low
xfs2 f2 cb1 fs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xf3 dsum nb f3 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four units, code bit 2 low
xfs3 f3 cb2 fs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xf4 dsum nb f4 vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; eight units, code bit 3 low
xfs4 f4 cb3 fs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xf5 dsum nb f5 vss sg13_hv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; sixteen units, code bit 4 low
xfs5 f5 cb4 fs vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.68u ; switch
xf0s f0 dvdd fs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, the same drop as the switches
xsw fs ad_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.68u ; on in fixed mode
cds dsum vss 50f ; estimated wire of the dac sum

* vcs diode, one tenth of the cell
* four of the cell's own 20 um units, separate so their mismatch to the cell is drawn
xv0 vcs vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 0 of four, the cell's own unit
xv1 vcs vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 1 of four, the cell's own unit
xv2 vcs vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 2 of four, the cell's own unit
xv3 vcs vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 3 of four, the cell's own unit
xcvcs vcs vss cap_cmim w=30u l=30u ; 1.3 pf

* replica of the whole cs pair, on only while trim_en is high
* forty separate units, the same as the cell, so the comparison is unit against unit
xqp00 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 00 of twenty, the cell's own unit
xqp01 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 01 of twenty, the cell's own unit
xqp02 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 02 of twenty, the cell's own unit
xqp03 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 03 of twenty, the cell's own unit
xqp04 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 04 of twenty, the cell's own unit
xqp05 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 05 of twenty, the cell's own unit
xqp06 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 06 of twenty, the cell's own unit
xqp07 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 07 of twenty, the cell's own unit
xqp08 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 08 of twenty, the cell's own unit
xqp09 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 09 of twenty, the cell's own unit
xqp10 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 10 of twenty, the cell's own unit
xqp11 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 11 of twenty, the cell's own unit
xqp12 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 12 of twenty, the cell's own unit
xqp13 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 13 of twenty, the cell's own unit
xqp14 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 14 of twenty, the cell's own unit
xqp15 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 15 of twenty, the cell's own unit
xqp16 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 16 of twenty, the cell's own unit
xqp17 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 17 of twenty, the cell's own unit
xqp18 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 18 of twenty, the cell's own unit
xqp19 rm_p vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 19 of twenty, the cell's own unit
xqcp sense_rep rcg rm_p vss sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u ; the cell's cascode, so the cs drains sit alike
xqn00 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 00 of twenty, the cell's own unit
xqn01 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 01 of twenty, the cell's own unit
xqn02 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 02 of twenty, the cell's own unit
xqn03 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 03 of twenty, the cell's own unit
xqn04 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 04 of twenty, the cell's own unit
xqn05 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 05 of twenty, the cell's own unit
xqn06 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 06 of twenty, the cell's own unit
xqn07 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 07 of twenty, the cell's own unit
xqn08 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 08 of twenty, the cell's own unit
xqn09 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 09 of twenty, the cell's own unit
xqn10 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 10 of twenty, the cell's own unit
xqn11 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 11 of twenty, the cell's own unit
xqn12 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 12 of twenty, the cell's own unit
xqn13 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 13 of twenty, the cell's own unit
xqn14 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 14 of twenty, the cell's own unit
xqn15 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 15 of twenty, the cell's own unit
xqn16 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 16 of twenty, the cell's own unit
xqn17 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 17 of twenty, the cell's own unit
xqn18 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 18 of twenty, the cell's own unit
xqn19 rm_n vcs vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; unit 19 of twenty, the cell's own unit
xqcn sense_rep rcg rm_n vss sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u ; the cell's cascode, so the cs drains sit alike
crep sense_rep vss 100f ; estimated wire across the replica array

* sense loads, 4 : 1 from four 83 ohm units
* 12 ma in 41.7 ohm and 3 ma in 166.7 ohm both drop 0.5 v when the replica is four times itrim
xla vdd sense_rep vss rppd w=20u l=6.14u ; 83 ohm unit, 20 um wide for 6 ma
xlb vdd sense_rep vss rppd w=20u l=6.14u ; second unit in parallel, 41.7 ohm for the replica
xlc vdd lref vss rppd w=20u l=6.14u ; two units in series, 166.7 ohm for itrim
xld lref itrim vss rppd w=20u l=6.14u ; second series unit

* trim_en to vdd
xi1 ten_b trim_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on dvdd
xi2 ten_b trim_en dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos for equal edges
xl1 lsa trim_en vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; strong, only 1.08 v of gate at ss
xl2 lsb ten_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as xl1
xl3 lsa lsb vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak cross-coupled load so the pull-downs win
xl4 lsb lsa vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xl3

* replica cascode gate
xg1 rcg lsa vcg vdd sg13_hv_pmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; passes vcg while trimming
xg2 rcg ten_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the replica cascode off out of trim

* shaper currents
xa1 ad_b adapt_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on dvdd
xa2 ad_b adapt_en dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos for equal edges
* steering tail of the shaper, adaptive mode only: iu/4 (32 - code), the complement of the trim code
* the code is the cell's own corner: it is high where the cs devices are slow and cold (19 at ss_2v3_m40c,
* 11 at tt_2v5_27c, 5 at ff_2v7_105c), which is where the cell expands least, so the vcg span shrinks there
* (0.13, 0.21 and 0.26 v) instead of following rsil, whose process spread cancels its temperature drift
xn0 cb0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; code inverters, minimum size on dvdd
xp0 cb0 code0 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
xn1 cb1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xn0
xp1 cb1 code1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as xp0
xn2 cb2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xn0
xp2 cb2 code2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as xp0
xn3 cb3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xn0
xp3 cb3 code3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as xp0
xn4 cb4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xn0
xp4 cb4 code4 dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as xp0
xt0 itail nb t0 vss sg13_hv_nmos w=0.625u l=2u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u ; one tail unit, iu/4 = 1.6 ua, always on
xt1 itail nb t1 vss sg13_hv_nmos w=0.625u l=2u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u ; one unit, on for code bit 0 low
xu1 t1 cb0 bt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch of the unit
xt2 itail nb t2 vss sg13_hv_nmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; two units, code bit 1 low
xu2 t2 cb1 bt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xt3 itail nb t3 vss sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; four units, code bit 2 low
xu3 t3 cb2 bt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xt4 itail nb t4 vss sg13_hv_nmos w=5u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; eight units, code bit 3 low
xu4 t4 cb3 bt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch
xt5 itail nb t5 vss sg13_hv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; sixteen units, code bit 4 low
xu5 t5 cb4 bt vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.68u ; switch
xt0s t0 dvdd bt vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; always on, the same drop as the switches
xst bt adapt_en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.68u ; off in fixed mode, a few mv of drop at 50 ua
.ends cs_bias
