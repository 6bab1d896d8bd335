* loop: the whole synthesizer from rest, N = 28, 4 us
.include cells/hogback.spice
* Gear at reltol = 1e-3 with a 15 ps bound (design notes, run cost 13 to 18). Gear at 1e-4 and
* 10 ps took 40 to 48 min a corner in CI. On this deck the looser setting locks on the same
* reference cycle at tt, ss_hot, ss_cold and ff_cold, with spo_ps within 0.82 ps. The step bound
* sets the ring's phase error, which grows with the square of the step. The trapezoidal rule left
* the settled offset wobbling from cycle to cycle at ff_cold: 2.75 ps rms at 20 ps, where the tail
* fit failed, and 1.6 ps at 15 ps, where the drift missed spo_settled. Looser settings used to
* stop at vrefs' pulse corners, so ref now comes from a smooth source. The XSPICE bridges make
* ngspice cut trtol to 1, which doubles the run, so xtrtol keeps it at 7.
.option method=gear klu reltol=1e-3 xtrtol=7
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* SoC bias, from vdda so that its power counts
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
* reference through 50 Ohm: a squared sine, as from a TCXO's clipped output. It has no breakpoints.
* Its mid-point slope is the old 200 ps ramp's (vddd/2 x 50 x 2 pi x 32 MHz = vddd/199 ps), and its
* rising mid-point is at 2.1 ns, as before.
brefs refs 0 v={vddd/2}*(1+tanh(50*sin(2*pi*32e6*(time-2.1n))))
rref refs ref 50
* N on the pins through 1 kOhm, and the start of vc and C1
* `make ratios` and `make rail` run copies of this deck with these two lines changed.
.param nsel=28
.param vstart=0
.csparam nsel=nsel
vn4 n4s 0 {vddd*(floor(nsel/16) - 2*floor(nsel/32))}
vn3 n3s 0 {vddd*(floor(nsel/8) - 2*floor(nsel/16))}
vn2 n2s 0 {vddd*(floor(nsel/4) - 2*floor(nsel/8))}
vn1 n1s 0 {vddd*(floor(nsel/2) - 2*floor(nsel/4))}
vn0 n0s 0 {vddd*(nsel - 2*floor(nsel/2))}
rn4 n4s n4 1k
rn3 n3s n3 1k
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 n0s n0 1k
* reset released at 5 ns
vrsts rsts 0 pwl(0 0 5n 0 5.2n {vddd})
rrst rsts rst_n 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 rst_n n_err out hogback
* LO buffer
cout out 0 50f
* SoC input on n_err
cerr n_err 0 10f
.ic v(xdut.vc)={vstart} v(xdut.xlf.vz)={vstart}
* The divider has no reset, so the operating point left its latches in whatever state the solver
* found. That state differed at each corner and each tolerance, and it moved the first fb edge by
* up to 13 ns. The bench now gives one state at every corner: the one the solver chose at tt in the
* CI run of 025e5d9. The ring's first node starts at 0, so the ring runs from t = 0 and not from a
* start that numerical noise set.
.ic v(xdut.xd1.q)={vddd} v(xdut.xd1.sw)=0 v(xdut.xd1.m)=0
.ic v(xdut.xd2.q)={vddd} v(xdut.xd2.sw)={vddd} v(xdut.xd2.m)=0 v(xdut.xd2.ma)=0 v(xdut.xd2.bm)={vddd}
.ic v(xdut.xd3.q)={vddd} v(xdut.xd3.sw)=0 v(xdut.xd3.m)=0 v(xdut.xd3.ma)=0 v(xdut.xd3.bm)=0
.ic v(xdut.xd4.q)={vddd} v(xdut.xd4.sw)=0 v(xdut.xd4.m)={vddd} v(xdut.xd4.ma)=0 v(xdut.xd4.bm)=0
.ic v(xdut.xvco.r1)=0
.control
* N controller, built from source
shell iverilog -g2012 -s nctl_cosim -o nctl.vvp $ROOT/tb/nctl_cosim.sv $ROOT/rtl/nctl.sv
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc) v(xdut.p3) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(n_err) v(xdut.live) v(vddd)
tran 5p 4u 0 15p
* p must start at the reset value 1100, read N at the end, and hold 1100 throughout at N = 28
let last = length(time) - 1
let high = v(vddd)[last]/2
if v(xdut.p3)[0] < high | v(xdut.p2)[0] < high | v(xdut.p1)[0] > high | v(xdut.p0)[0] > high
  echo "loop: p is not 1100 at t = 0"
  quit 1
end
let e3 = floor(nsel/8) - 2*floor(nsel/16)
let e2 = floor(nsel/4) - 2*floor(nsel/8)
let e1 = floor(nsel/2) - 2*floor(nsel/4)
let e0 = nsel - 2*floor(nsel/2)
if (v(xdut.p3)[last] > high) <> e3 | (v(xdut.p2)[last] > high) <> e2 | (v(xdut.p1)[last] > high) <> e1 | (v(xdut.p0)[last] > high) <> e0 | vecmax(v(n_err)) > high
  echo "loop: p does not read N at the end, or n_err rose"
  quit 1
end
if nsel = 28
  if vecmin(v(xdut.p3)) < high | vecmin(v(xdut.p2)) < high | vecmax(v(xdut.p1)) > high | vecmax(v(xdut.p0)) > high
    echo "loop: p left 1100"
    quit 1
  end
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
