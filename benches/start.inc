* the N pins and the synthesizer's start, for the loop and nsel decks and the model's start run

* N in binary on n4..n0, each through 1 kOhm
.subckt npins n4 n3 n2 n1 n0 params: n=28
vn4 n4s 0 {vddd*(floor(n/16) - 2*floor(n/32))}
vn3 n3s 0 {vddd*(floor(n/8) - 2*floor(n/16))}
vn2 n2s 0 {vddd*(floor(n/4) - 2*floor(n/8))}
vn1 n1s 0 {vddd*(floor(n/2) - 2*floor(n/4))}
vn0 n0s 0 {vddd*(n - 2*floor(n/2))}
rn4 n4s n4 1k
rn3 n3s n3 1k
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 n0s n0 1k
.ends npins

* divider and ring start
* The divider has no reset, so the operating point would leave its latches wherever the solver
* went, which moved with the corner and the tolerance and shifted the first fb edge by up to 13 ns.
* This is one state the circuit can wake in (the one the solver chose at tt in the CI run of
* 025e5d9); `make starts` runs others. The ring's first node starts low, so the ring runs from
* t = 0 and not from a start that numerical noise set.
.ic v(xdut.xd1.q)={vddd} v(xdut.xd1.sw)=0 v(xdut.xd1.m)=0
.ic v(xdut.xd2.q)={vddd} v(xdut.xd2.sw)={vddd} v(xdut.xd2.m)=0 v(xdut.xd2.ma)=0 v(xdut.xd2.bm)={vddd}
.ic v(xdut.xd3.q)={vddd} v(xdut.xd3.sw)=0 v(xdut.xd3.m)=0 v(xdut.xd3.ma)=0 v(xdut.xd3.bm)=0
.ic v(xdut.xd4.q)={vddd} v(xdut.xd4.sw)=0 v(xdut.xd4.m)={vddd} v(xdut.xd4.ma)=0 v(xdut.xd4.bm)=0
.ic v(xdut.xvco.r1)=0
