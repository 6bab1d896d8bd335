* loop: the whole synthesizer from rest, N = 28, 4 us
.include cells/hogback.spice
.include benches/refclock.inc
.include benches/start.inc
* Gear at reltol = 1e-3 with a 15 ps bound (design notes, Step bound and integration rule).
* Gear at 1e-4 and 10 ps took 40 to 48 min a corner in CI. On this deck the looser setting locks on
* the same reference cycle at tt, ss_hot, ss_cold and ff_cold, with spo_ps within 0.82 ps. The step
* bound sets the ring's phase error, which grows with the square of the step. The trapezoidal rule
* left the settled offset wobbling from cycle to cycle at ff_cold: 2.75 ps rms at 20 ps, where the
* tail fit failed, and at 15 ps it drifted 0.27 ps a cycle, which missed spo_settled. Looser
* settings used to stop at the reference pulse's corners, so ref comes from a smooth source
* (refclock.inc). The XSPICE bridges make ngspice cut trtol to 1, which doubles the run, so xtrtol
* keeps it at 7.
.option method=gear klu reltol=1e-3 xtrtol=7
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* SoC bias, from vdda so that its power counts
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
xref ref refclock delay=2.1n
* N on the pins, and the start of vc and C1
* `make ratios` and `make rail` run copies of this deck with these two lines changed.
.param nsel=28
.param vstart=0
.csparam nsel=nsel
xn n4 n3 n2 n1 n0 npins n={nsel}
* reset released at 5 ns
vrsts rsts 0 pwl(0 0 5n 0 5.2n {vddd})
rrst rsts rst_n 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 rst_n n_err out hogback
* LO buffer
cout out 0 50f
* SoC input on n_err
cerr n_err 0 10f
.ic v(xdut.vc)={vstart} v(xdut.xlf.vz)={vstart}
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
