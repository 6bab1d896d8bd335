* loop: the whole synthesizer on transistors, from rest (vc = 0, supplies on), N = 28, 4 us
* The post-script (python3 -m hogback.measure loop) reads loop.txt and prints lock_time_ns, spo_ps
* (at the PFD's ref and fb pins), spo_core_ps (at refi/fbi), f_out_mhz and power_mw.
.include cells/hogback.spice
* Gear: the trapezoidal rule stopped at ss_hot with "timestep too small" near rest. KLU gives the
* same lock time, edge counts and offset at tt; with reltol 3e-4 as well it stopped at ss_hot
* (docs/design-notes.md, run cost).
.option method=gear klu xtrtol=7
* The N controller's XSPICE bridges make ngspice cut trtol from 7 to 1, which doubled the run's
* cost; xtrtol keeps 7. A 300 ns loop run gave the same fb edges (within 20 ps) and vc (within
* 0.1 mV) either way, in 3.6 min instead of 6.2.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the SoC's 10 uA bias, a current source with 10 MOhm of output resistance, fed from vdda so that
* its power is counted with the IP's
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
* reference: 32 MHz from the bench, 200 ps edges through 50 Ohm
vrefs refs 0 pulse(0 {vddd} 2n 200p 200p 15.425n 31.25n)
rref refs ref 50
* N = 28: n4..n0 = 1 1 1 0 0, each pin tied through 1 kOhm
rn4 vddd n4 1k
rn3 vddd n3 1k
rn2 vddd n2 1k
rn1 n1 0 1k
rn0 n0 0 1k
* the N controller's reset, released at 5 ns
vrsts rsts 0 pwl(0 0 5n 0 5.2n {vddd})
rrst rsts rst_n 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 rst_n n_err out hogback
* the transceiver's LO buffer
cout out 0 50f
* the SoC's n_err input
cerr n_err 0 10f
* from rest: the filter's two capacitors empty
.ic v(xdut.vc)=0 v(xdut.xlf.vz)=0
.control
* the N controller's simulation, built from source in the run folder
shell iverilog -g2012 -s nctl_cosim -o nctl.vvp $ROOT/tb/nctl_cosim.sv $ROOT/rtl/nctl.sv
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc) v(xdut.p3) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(n_err) v(vddd)
tran 5p 4u 0 10p
* N = 28 (p = 1100): the controller must hold it
let last = length(time) - 1
let high = v(vddd)[last]/2
if v(xdut.p3)[last] < high | v(xdut.p2)[last] < high | v(xdut.p1)[last] > high | v(xdut.p0)[last] > high | v(n_err)[last] > high
  echo "loop: p is not 1100 at the end: the N controller did not act"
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
