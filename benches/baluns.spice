* Off-chip baluns and chokes of the test board, not part of the macro. Every winding is an inductor whose
* loss is a parallel resistance q * 2 pi f0 * l at 2.4 GHz (q = 10) with 0.3 ohm of series DC resistance.
* The centre-tapped winding is two halves coupled by kab; k is the coupling of the whole winding to the other one.

.subckt balun_out p n ct sec
.param lp=6.0n ls=3.3n kab=0.8 k=0.8 q=10 f0=2.4g cp=0.62p
.param lh={lp/(2*(1+kab))} kh={k*sqrt((1+kab)/2)}
l1 p t1 {lh}
r1 t1 ct 0.3
l2 t2 n {lh}
r2 ct t2 0.3
rq1 p ct {q*6.2832*f0*lh*(1+kab)}
rq2 ct n {q*6.2832*f0*lh*(1+kab)}
l3 sec t3 {ls}
r3 t3 0 0.3
rq3 sec 0 {q*6.2832*f0*ls}
k12 l1 l2 {kab}
k13 l1 l3 {kh}
k23 l2 l3 {kh}
ctune p n {cp}
.ends balun_out

.subckt balun_in pri p n ct
.param lp=2.9n ls=15n kab=0.8 k=0.8 q=10 f0=2.4g
.param lh={ls/(2*(1+kab))} kh={k*sqrt((1+kab)/2)}
l1 p t1 {lh}
r1 t1 ct 0.3
l2 t2 n {lh}
r2 ct t2 0.3
rq1 p ct {q*6.2832*f0*lh*(1+kab)}
rq2 ct n {q*6.2832*f0*lh*(1+kab)}
l3 pri t3 {lp}
r3 t3 0 0.3
rq3 pri 0 {q*6.2832*f0*lp}
k12 l1 l2 {kab}
k13 l1 l3 {kh}
k23 l2 l3 {kh}
.ends balun_in

.subckt choke a b
.param l=100n q=10 f0=2.4g
l1 a t1 {l}
r1 t1 b 0.3
rq a b {q*6.2832*f0*l}
.ends choke
