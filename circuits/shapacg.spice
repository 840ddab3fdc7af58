.subckt shapacg rfin_p rfin_n rfout_p rfout_n vdd dvdd vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim trap_cs trap_cg damp_cs

xpa rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg vss trap_cs trap_cg damp_cs pa_cell ; the differential cascode cell
xenv gate_p gate_n env envref vdd vss env_det ; envelope detector on the cs gates
xshape env envref vcg ibsh itail vdd vss cg_shaper ; drives vcg from the envelope
xbias vcs vcg sense_rep itrim ibsh itail trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd vss cs_bias ; cs bias, trim dac, replica and shaper currents
xcmp sense_rep itrim cmp_clk cmp_out vdd dvdd vss trim_cmp ; replica against itrim comparator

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
