* nsel: the N pins reach the divider (second review, case 1). The whole synthesizer runs at
* N = 27 and at N = 29, each from the filter preset near that N's lock voltage at tt (0.80 and
* 0.86 V, from the vco bench), for 1.5 us; the post-script (python3 -m hogback.measure nsel) counts the rising `out`
* edges in each of the last 8 reference cycles of each run (exactly N, R6) and the mean `out`
* frequency there (within +-0.1% of N x 32 MHz). A swapped pair of program bits in the top level
* turns 27 (p = 1011) into 23 or 30 and 29 (1101) into 30 or 27.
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
* N pins through 1 kOhm; n4 = 1 for every N of the band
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
