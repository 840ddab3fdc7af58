.subckt shapacg rfin_p rfin_n rfout_p rfout_n vdd dvdd vss adapt_en trim_en code4 code3 code2 code1 code0 cmp_clk half cmp_out itrim

xpa rfin_p rfin_n rfout_p rfout_n gate_p gate_n vcs vcg vss pa_cell
xenv gate_p gate_n env envref vdd vss env_det
xshape env envref vcg ibsh itail vdd vss cg_shaper
xbias vcs vcg sense_rep itrim ibsh itail trim_en adapt_en half code4 code3 code2 code1 code0 vdd dvdd vss cs_bias
xcmp sense_rep itrim cmp_clk cmp_out vdd dvdd vss trim_cmp

* estimated wire loads
cwvcs vcs vss 60f
cwvcg vcg vss 80f
cwrep sense_rep vss 40f
cwtrim itrim vss 40f
cwgp gate_p vss 15f
cwgn gate_n vss 15f
.ends shapacg
