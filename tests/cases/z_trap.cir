series trap at a node grounded through a wire
iinj 0 node dc 0 ac 1
lwire node wire 0.4n
rwire wire 0 0.1
ctrap node trap 4p
ltrap trap tail 0.3n
rtrap tail 0 0.5
.control
set wr_singlescale
set wr_vecnames
ac lin 11 1g 6g
let z_re = real(v(node))
let z_im = imag(v(node))
wrdata z_trap.txt z_re z_im
.endc
.end
