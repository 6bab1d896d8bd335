* loop: the whole synthesizer from rest, N = 28, 4 us
.include cells/hogback.spice
* Use Gear because the trapezoidal rule stopped at ss_hot near rest.
.option method=gear klu
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* SoC bias, from vdda so that its power counts
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
* reference through 50 Ohm
vrefs refs 0 pulse(0 {vddd} 2n 200p 200p 15.425n 31.25n)
rref refs ref 50
* N = 28 on the pins
rn4 vddd n4 1k
rn3 vddd n3 1k
rn2 vddd n2 1k
rn1 n1 0 1k
rn0 n0 0 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 out hogback
* LO buffer
cout out 0 50f
* from rest
.ic v(xdut.vc)=0 v(xdut.xlf.vz)=0
.control
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
tran 5p 4u 0 10p
meas tran vc_end avg v(xdut.vc) from=3.9u to=4u
meas tran vc_min min v(xdut.vc) from=3u to=4u
meas tran vc_max max v(xdut.vc) from=3u to=4u
let vc_ripple_mv = (vc_max - vc_min)*1e3
echo "vc_lock_v = $&vc_end"
echo "vc_ripple_mv = $&vc_ripple_mv"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
.endc
.end
