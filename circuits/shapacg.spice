.subckt shapacg rfin_p rfin_n rfout_p rfout_n vdd dvdd vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg damp_cs

xpa rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg vss trap_cs trap_cg damp_cs pa_cell ; the differential cascode cell
xenv gate_p gate_n env envref vdd vss env_det ; envelope detector on the cs gates
xshape env envref vcg ibsh itail vdd vss cg_shaper ; drives vcg from the envelope
xbias vcs vcg sense_rep itrim ibsh itail trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd vss cs_bias ; cs bias, trim dac, replica and shaper currents
xcmp sense_rep itrim cmp_clk cmp_out vdd dvdd vss trim_cmp ; replica against itrim comparator

* dvdd decoupling
* the dvdd pin's 1 nh wire and the chip's 0.3 pf on dvdd resonate near 9 ghz; undamped, that resonance
* takes the cell's common-mode k at its own pins under 1 near 8.8 ghz at ss_2v3_m40c. 20 pf in series with
* the wire's sqrt(l/c) of 7 ohm damps the pin at every frequency
xcdd dvdd ddmp cap_cmim w=115u l=115u ; 20 pf
xrdd ddmp vss vss rsil w=10u l=9u ; 7 ohm

* estimated wire loads
cwvcs vcs vss 60f ; estimated wire between blocks until the top level is drawn
cwvcg vcg vss 80f ; estimated wire between blocks until the top level is drawn
cwrep sense_rep vss 40f ; estimated wire between blocks until the top level is drawn
cwtrim itrim vss 40f ; estimated wire between blocks until the top level is drawn
cwgp gate_p vss 15f ; estimated wire between blocks until the top level is drawn
cwgn gate_n vss 15f ; estimated wire between blocks until the top level is drawn
cwtcs trap_cs vss 50f ; estimated route to the trap pad and the pad itself
cwtcg trap_cg vss 50f ; estimated route to the trap pad and the pad itself
cwdcs damp_cs vss 50f ; estimated route to the damping pad and the pad itself
.ends shapacg
