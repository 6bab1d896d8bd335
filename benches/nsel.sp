* nsel: N = 27 and 29 from the pins, each from a preset near its lock voltage
.include cells/hogback.spice
* integration as in the loop deck
.option method=gear klu
.param b3=1 b2=0 b1=1 b0=1 vpre=0.80
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
vrefs refs 0 pulse(0 {vddd} 2n 200p 200p 15.425n 31.25n)
rref refs ref 50
* N pins through 1 kOhm
rn4 vddd n4 1k
vn3 n3s 0 {b3*vddd}
vn2 n2s 0 {b2*vddd}
vn1 n1s 0 {b1*vddd}
vn0 n0s 0 {b0*vddd}
rn3 n3s n3 1k
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 n0s n0 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 out hogback
cout out 0 50f
.ic v(xdut.vc)={vpre} v(xdut.xlf.vz)={vpre}
.control
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
set wr_singlescale
set wr_vecnames
option numdgt=12
* N = 27: p3..p0 = 1 0 1 1
alterparam b3 = 1
alterparam b2 = 0
alterparam b1 = 1
alterparam b0 = 1
alterparam vpre = 0.80
reset
tran 5p 1.5u 0 10p
wrdata nsel27.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
* N = 29: p3..p0 = 1 1 0 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 1
alterparam vpre = 0.86
reset
tran 5p 1.5u 0 10p
wrdata nsel29.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
.endc
.end
