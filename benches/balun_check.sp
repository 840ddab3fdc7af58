balun check: dissipative loss at 2.4 GHz and dc resistance of the drain feed
.include $ROOT/benches/baluns.spice

* output balun driven differentially, 50 ohm load
xout op on ct sec balun_out
vct ct 0 0
rload sec 0 50
iout on op dc 0 ac 1

* input balun from 50 ohm into the cell's input, about 640 ohm and 0.33 pF differential
xin pri ip in cti balun_in
vcti cti 0 0
vsrc src 0 dc 0 ac 1
rsrc src pri 50
rcell ip in 640
ccell ip in 0.33p

* dc feed: 10 mA pulled from one drain through the centre tap
xfeed fp fn fct fsec balun_out
vfct fct 0 0
rfsec fsec 0 50
ifeed fp 0 10m

.control
op
let rdc = -v(fp) / 10m
echo "drain_feed_ohm = $&rdc"
ac lin 1 2.4g 2.4g
let pin_out = real((v(op) - v(on)) * conj(1))
let pout_out = mag(v(sec))^2 / 50
let loss_out = 10*log10(pin_out / pout_out)
echo "out_loss_db = $&loss_out"
let zout = v(op) - v(on)
let zre = real(zout)
let zim = imag(zout)
echo "out_load_re_ohm = $&zre"
echo "out_load_im_ohm = $&zim"
let iin = (v(src) - v(pri)) / 50
let pin_in = real(v(pri) * conj(iin))
let pout_in = mag(v(ip) - v(in))^2 / 640
let loss_in = 10*log10(pin_in / pout_in)
echo "in_loss_db = $&loss_in"
let avail = 1 / (8 * 50)
let transducer_in = 10*log10(avail / (pout_in / 2))
echo "in_transducer_loss_db = $&transducer_in"
.endc
.end
