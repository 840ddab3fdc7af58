10 dB pi attenuator with a series capacitor, two ports
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 96.25
r2 in mid 71.15
c1 mid out 2p
r3 out 0 96.25
.control
set wr_singlescale
set wr_vecnames
sp lin 5 1e9 3e9
wrdata sp_attenuator.txt real(s_1_1) imag(s_1_1) real(s_2_1) imag(s_2_1) real(s_1_2) imag(s_1_2) real(s_2_2) imag(s_2_2)
.endc
.end
