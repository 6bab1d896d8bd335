* nsel: N = 27 and then 29 from the pins, through the N controller, in one transient
* Icarus can't be restarted in one ngspice process: N = 27 from its preset to 1.5 us (nsel27.txt),
* then 29 to 3 us (nsel29.txt). p follows the pins at the fourth fb edge, so the change at 1.39 us
* reaches p at about 1.503 us, after nsel27.txt ends (design notes, nsel run length).
.include cells/hogback.spice
.include benches/refclock.inc
.include benches/start.inc
* integration as in the loop deck (reasons there)
.option method=gear klu reltol=1e-3 xtrtol=7
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
xref ref refclock delay=2.1n
* N pins through 1 kOhm: 27 (1 1 0 1 1), then 29 (1 1 1 0 1) from 1.39 us
rn4 vddd n4 1k
rn3 vddd n3 1k
vn2 n2s 0 pwl(0 0 1.39u 0 1.3902u {vddd})
vn1 n1s 0 pwl(0 {vddd} 1.39u {vddd} 1.3902u 0)
rn2 n2s n2 1k
rn1 n1s n1 1k
rn0 vddd n0 1k
* reset released at 5 ns, before the first fb edge
vrsts rsts 0 pwl(0 0 5n 0 5.2n {vddd})
rrst rsts rst_n 1k
xdut vdda vddd 0 ibias ref n4 n3 n2 n1 n0 rst_n n_err out hogback
cout out 0 50f
* SoC input on n_err
cerr n_err 0 10f
* preset near N = 27's lock voltage
.ic v(xdut.vc)=0.80 v(xdut.xlf.vz)=0.80
.control
* N controller, built from source
shell iverilog -g2012 -s nctl_cosim -o nctl.vvp $ROOT/tb/nctl_cosim.sv $ROOT/rtl/nctl.sv
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc) v(xdut.p3) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(n_err) v(xdut.live) v(vddd)
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when time = 1.5u
tran 5p 3u 0 15p
* p must start at the reset value 1100 and read 1011 (N = 27) at 1.5 us
let last = length(time) - 1
let high = v(vddd)[last]/2
if v(xdut.p3)[0] < high | v(xdut.p2)[0] < high | v(xdut.p1)[0] > high | v(xdut.p0)[0] > high
  echo "nsel: p is not 1100 at t = 0"
  quit 1
end
if v(xdut.p3)[last] < high | v(xdut.p2)[last] > high | v(xdut.p1)[last] < high | v(xdut.p0)[last] < high | v(n_err)[last] > high
  echo "nsel: p is not 1011 at 1.5 us: the N controller did not act"
  quit 1
end
wrdata nsel27.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
resume
* p must read 1101 (N = 29) at the end
let last = length(time) - 1
if v(xdut.p3)[last] < high | v(xdut.p2)[last] < high | v(xdut.p1)[last] > high | v(xdut.p0)[last] < high | v(n_err)[last] > high
  echo "nsel: p is not 1101 at 3 us: the N controller did not act"
  quit 1
end
wrdata nsel29.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
.endc
.end
