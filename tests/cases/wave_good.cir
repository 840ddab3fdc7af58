divider driven at 2.4 GHz with a supply
vdd vdd 0 1.2
vin a 0 sin(0 0.1 2.4g)
r1 a b 50
r2 b 0 50
r3 vdd b 1k
.control
set wr_singlescale
set wr_vecnames
tran 20p 1n
wrdata wave_good.txt v(a) v(b) i(vdd)
.endc
.end
