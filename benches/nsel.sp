* nsel: N = 27 and then 29 from the pins, through the N controller
* Use one transient because d_cosim can't restart Icarus in one ngspice process: N = 29 starts
* from N = 27's lock at 1.51 us.
.include cells/hogback.spice
* integration as in the loop deck
.option method=gear klu xtrtol=7
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
vrefs refs 0 pulse(0 {vddd} 2n 200p 200p 15.425n 31.25n)
rref refs ref 50
* N pins, 27 then 29
rn4 vddd n4 1k
rn3 vddd n3 1k
vn2 n2s 0 pwl(0 0 1.51u 0 1.5102u {vddd})
vn1 n1s 0 pwl(0 {vddd} 1.51u {vddd} 1.5102u 0)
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
.ic v(xdut.vc)=0.80 v(xdut.xlf.vz)=0.80
.control
* N controller, built from source
shell iverilog -g2012 -s nctl_cosim -o nctl.vvp $ROOT/tb/nctl_cosim.sv $ROOT/rtl/nctl.sv
save v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc) v(xdut.p3) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(n_err) v(vddd)
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when time = 1.5u
tran 5p 3.5u 0 10p
* N = 27 (p = 1011): the controller must have taken it
let last = length(time) - 1
let high = v(vddd)[last]/2
if v(xdut.p3)[last] < high | v(xdut.p2)[last] > high | v(xdut.p1)[last] < high | v(xdut.p0)[last] < high | v(n_err)[last] > high
  echo "nsel: p is not 1011 at 1.5 us: the N controller did not act"
  quit 1
end
wrdata nsel27.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
resume
* N = 29 (p = 1101)
let last = length(time) - 1
if v(xdut.p3)[last] < high | v(xdut.p2)[last] < high | v(xdut.p1)[last] > high | v(xdut.p0)[last] < high | v(n_err)[last] > high
  echo "nsel: p is not 1101 at 3.5 us: the N controller did not act"
  quit 1
end
wrdata nsel29.txt v(out) v(ref) v(xdut.fb) v(xdut.xpfd.refi) v(xdut.xpfd.fbi) i(vdda) i(vddd) v(xdut.vc)
.endc
.end
