.subckt trim_cmp sense_rep sense_ref cmp_clk cmp_out vdd dvdd vss

* clock level shifter
xclk_inv_p clk_b cmp_clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter on dvdd
xclk_inv_n clk_b cmp_clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter on dvdd
xshift_pull_b shift_b cmp_clk vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; only 1.08 v of gate drive at ss -40 c, so wide against the loads
xshift_pull shift clk_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same as shift_pull_b
xshift_load_b shift_b shift vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, long so the pull-downs always win
xshift_load shift shift_b vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same as shift_load_b

* strobe buffer
xstrobe_b_p strobe_b shift vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; buffer on vdd, sized for the tail switch and the clamps
xstrobe_b_n strobe_b shift vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same buffer
xstrobe_p strobe strobe_b vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same buffer
xstrobe_n strobe strobe_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same buffer

* preamplifier
* it draws current only while cmp_clk is high. the cascodes keep latch kickback
* off the sense nodes, because their unequal source impedances (42 and 167 ohm)
* turn any common-mode kick into a differential error. cascode gates stay at
* vdd rather than at strobe, so the branch never floats and leaks low in reset.
xamp_tail amp_tail strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch, current set by amp_res
xamp_res amp_src amp_tail vss rppd w=0.5u l=75u ; 39 kohm, 21 to 38 ua over the corners
xamp_in_rep amp_mid_rep sense_rep amp_src vss sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; 7 mv um / sqrt(400 um2) = 0.35 mv each, 0.50 mv for the pair, weak inversion for gm
xamp_in_ref amp_mid_ref sense_ref amp_src vss sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; same as amp_in_rep
xamp_cas_rep amp_rep vdd amp_mid_rep vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; weak inversion keeps 0.35 v across it at ff
xamp_cas_ref amp_ref vdd amp_mid_ref vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; same as amp_cas_rep
xamp_load_rep vdd amp_rep vss rppd w=1u l=108u ; 28 kohm for a gain of 8, 1.5 %um / sqrt(108 um2) = 0.14 % each, 0.2 % of 0.38 v / 8 = 0.09 mv
xamp_load_ref vdd amp_ref vss rppd w=1u l=108u ; same as amp_load_rep

* amplifier output clamp
* holds amp_rep and amp_ref at vdd while cmp_clk is low. the latch input pair
* drops its channel charge onto them at reset, which lifts them 1.3 v above vdd
* at ff without the clamp.
xamp_clamp_rep amp_rep strobe vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; keeps the overshoot under 0.2 v
xamp_clamp_ref amp_ref strobe vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same as amp_clamp_rep

* delayed latch strobe
* the latch fires 17 to 26 ns after the clock edge, once the amplifier and the
* sense nodes have settled from the turn-on kick. reset follows the clock at once.
xdelay_res strobe delay vss rppd w=0.5u l=100u ; 52 kohm with 0.6 pf, 31 ns at tt
xdelay_cap delay vss cap_cmim w=20u l=20u ; 0.6 pf of the strobe delay
xdelay_clear delay strobe_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets the delay node at once when cmp_clk falls
xfire_b_p fire_b delay vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small to limit crowbar current on the slow ramp
xfire_b_n fire_b delay vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same as fire_b_p
xfire_p fire fire_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; drives the latch tail and the four reset devices
xfire_n fire fire_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same

* strongarm latch
xtail tail fire vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak on purpose, a strong tail kicks amp_rep and amp_ref by 0.7 v
xin_rep drain_rep amp_rep tail vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 7 / sqrt(80) = 0.78 mv each, 1.1 mv pair x 0.12 = 0.13 mv
xin_ref drain_ref amp_ref tail vss sg13_hv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; same as in_rep
xlatch_n_rep latch_rep latch_ref drain_rep vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 7 / 4 = 1.75 mv each, 2.5 mv pair x 0.05 = 0.12 mv
xlatch_n_ref latch_ref latch_rep drain_ref vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as latch_n_rep
xlatch_p_rep latch_rep latch_ref vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4.5 / 2 = 2.25 mv each, 3.2 mv pair x 0.01 = 0.03 mv
xlatch_p_ref latch_ref latch_rep vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as latch_p_rep
xreset_latch_rep latch_rep fire vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum reset device
xreset_latch_ref latch_ref fire vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum reset device
xreset_drain_rep drain_rep fire vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum reset device
xreset_drain_ref drain_ref fire vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum reset device

* decision flags
xflag_rep_p flag_rep latch_rep vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low threshold, ignores the common-mode dip of the latch outputs
xflag_rep_n flag_rep latch_rep vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three times the pmos for a low switching point
xflag_ref_p flag_ref latch_ref vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same as flag_rep, equal load on both latch outputs
xflag_ref_n flag_ref latch_ref vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same as xflag_rep_n

* sr latch and output buffer
xset_hold_b hold_b flag_rep vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; hv for the vdd gate, and it overpowers the 0.5u lv pmos
xset_hold hold flag_ref vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as set_hold_b
xhold_p hold hold_b dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum latch device, overpowered by the hv set devices
xhold_n hold hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum latch device
xhold_b_p hold_b hold dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum latch device, overpowered by the hv set devices
xhold_b_n hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum latch device
xout_b_p out_b hold dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small first buffer keeps the latch load light
xout_b_n out_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small first buffer keeps the latch load light
xout_p cmp_out out_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 ff load in under 0.3 ns
xout_n cmp_out out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of xout_p

* wire load estimate
cwire_shift shift vss 5f ; estimated wire, a long net across the block
cwire_shift_b shift_b vss 5f ; estimated wire, a long net across the block
cwire_strobe strobe vss 5f ; estimated wire, a long net across the block
cwire_fire fire vss 5f ; estimated wire, a long net across the block
cwire_amp_src amp_src vss 5f ; estimated wire, a long net across the block
cwire_amp_mid_rep amp_mid_rep vss 3f ; estimated wire, a short local net
cwire_amp_mid_ref amp_mid_ref vss 3f ; estimated wire, a short local net
cwire_amp_rep amp_rep vss 3f ; estimated wire, a short local net
cwire_amp_ref amp_ref vss 3f ; estimated wire, a short local net
cwire_latch_rep latch_rep vss 2f ; estimated wire, a short local net
cwire_latch_ref latch_ref vss 2f ; estimated wire, a short local net
cwire_flag_rep flag_rep vss 2f ; estimated wire, a short local net
cwire_flag_ref flag_ref vss 2f ; estimated wire, a short local net
.ends trim_cmp
