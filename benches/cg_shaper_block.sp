cg_shaper block: shaper alone, loaded by the cg pair of pa_cell and its vcg plate
.param adapt=1 supply={vdd} rest=0.01 offset=0 swing=0

vdd vdd 0 {supply}
vload dload 0 {supply}
vsource sload 0 0.9

* env and envref come from env_det's rc filters, 3.2 k each, and rest near 10 mv, the detector's idle output
vref ref_s 0 {rest}
rref ref_s envref 3.2k
venv env_s 0 dc {rest + offset} sin({rest + offset} {swing} 10meg 0 0 0)
renv env_s env 3.2k

* cs_bias's reference diode holds ibsh at 25 ua, and its tail sink takes 40 ua in adaptive mode only
xref ibsh ibsh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
iref ibsh 0 25u
itail tail 0 {40u * adapt}

* in fixed mode the tail diode carries no current, and without a starting guess for its node the
* operating point at the slow corner falls back to a transient one; the steering pair's source then
* carries nothing either, and the fallback can still be taken there
.nodeset v(tail)={vdd - 0.7}

xdut env envref vcg ibsh tail vdd 0 cg_shaper

* cg gates of pa_cell with their sources and drains held where the cell keeps them, and the 4 pf plate;
* the drains have their own source at vdd, so idd_ma is the shaper's alone
xcgp dload vcg sload 0 sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
xcgn dload vcg sload 0 sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
xcbyp vcg 0 cap_cmim w=52u l=52u

.control
op
let level = v(vcg)
set high = "$&level"
let supply_ma = -i(vdd) * 1000
echo "vcg_high_v = $high"
echo "idd_ma = $&supply_ma"

alterparam supply = {vdd + 0.2}
reset
op
let level = v(vcg)
let sensitivity = (level - $high) / 0.2 * 1000
echo "vcg_supply_mv_per_v = $&sensitivity"

alterparam supply = {vdd}
alterparam adapt = 0
reset
op
let level = v(vcg)
echo "vcg_low_v = $&level"

* 5 mv at 10 mhz on env, 25 mv above envref, where the steering pair turns over and vcg falls as env rises
alterparam adapt = 1
alterparam offset = 0.025
alterparam swing = 0.005
reset
save v(env) v(vcg)
tran 0.05n 400n 100n
linearize v(env) v(vcg)
let omega = 2 * pi * 10e6
let phasor = cos(omega * time) - j(sin(omega * time))
let beat_env = mean((v(env) - mean(v(env))) * phasor)
let beat_vcg = mean((v(vcg) - mean(v(vcg))) * phasor)
let turn = ph(beat_env) - ph(-beat_vcg)
let lag = (turn - 2 * pi * floor(turn / (2 * pi))) / omega * 1e9
let gain = mag(beat_vcg) / mag(beat_env)
let middle = mean(v(vcg))
echo "vcg_lag_ns = $&lag"
echo "vcg_gain = $&gain"
echo "vcg_mid_v = $&middle"

.endc
.end
