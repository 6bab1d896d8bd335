* loop: the whole synthesizer from rest, N = 28, 4 us
.include cells/hogback.spice
* Use Gear because the trapezoidal rule stopped at ss_hot near rest. The XSPICE bridges make
* ngspice cut trtol to 1, which doubles the run, so xtrtol keeps it at 7.
.option method=gear klu xtrtol=7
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
* reset released at 5 ns
vrsts rsts 0 pwl(0 0 5n 0 5.2n {vddd})
rrst rsts rst_n 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 rst_n n_err out hogback
* LO buffer
cout out 0 50f
* SoC input on n_err
cerr n_err 0 10f
* from rest
.ic v(xdut.vc)=0 v(xdut.xlf.vz)=0
.control
* N controller, built from source
shell iverilog -g2012 -s nctl_cosim -o nctl.vvp $ROOT/tb/nctl_cosim.sv $ROOT/rtl/nctl.sv
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc) v(xdut.p3) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(n_err) v(xdut.live) v(vddd)
tran 5p 4u 0 10p
* p must read 1100 from t = 0 to the end, and the controller must have run (live high)
let last = length(time) - 1
let high = v(vddd)[last]/2
if vecmin(v(xdut.p3)) < high | vecmin(v(xdut.p2)) < high | vecmax(v(xdut.p1)) > high | vecmax(v(xdut.p0)) > high | vecmax(v(n_err)) > high
  echo "loop: p left 1100 or n_err rose"
  quit 1
end
if v(xdut.live)[last] < high
  echo "loop: the N controller did not run"
  quit 1
end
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
