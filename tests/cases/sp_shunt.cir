differential shunt four-port
vp1 p 0 dc 0 ac 1 portnum 1 z0 50
vp2 n 0 dc 0 ac 1 portnum 2 z0 50
vp3 p 0 dc 0 ac 1 portnum 3 z0 50
vp4 n 0 dc 0 ac 1 portnum 4 z0 50
rd p n 100
cd p n 1p
.control
set wr_singlescale
set wr_vecnames
sp lin 5 1e9 3e9
wrdata sp_shunt.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
