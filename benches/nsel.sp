* nsel: the N pins reach the divider through the N controller (second review, case 1)
* The whole synthesizer starts at N = 27 from the filter preset near that N's lock voltage at tt
* (0.80 V, from the vco bench), and the pins change to N = 29 at 1.5 us while it runs. The
* post-script (python3 -m hogback.measure nsel) counts the rising `out` edges in each of the last 8
* reference cycles of each record (exactly N, R6) and takes the mean `out` frequency there (within
* +-0.1% of N x 32 MHz). nsel27.txt ends at 1.5 us and nsel29.txt at 3.5 us.
* One transient only: d_cosim's Icarus simulation can't be restarted in the same ngspice process,
* so N = 29 starts from the N = 27 lock instead of its own preset and gets 2 us to settle.
.include cells/hogback.spice
* integration as in the loop deck
.option method=gear klu xtrtol=7
* The N controller's XSPICE bridges make ngspice cut trtol from 7 to 1, which doubled the run's
* cost; xtrtol keeps 7. A 300 ns loop run gave the same fb edges (within 20 ps) and vc (within
* 0.1 mV) either way, in 3.6 min instead of 6.2.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
vrefs refs 0 pulse(0 {vddd} 2n 200p 200p 15.425n 31.25n)
rref refs ref 50
* N pins through 1 kOhm: 27 (1 1 0 1 1), then 29 (1 1 1 0 1) from 1.51 us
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
* the SoC's n_err input
cerr n_err 0 10f
.ic v(xdut.vc)=0.80 v(xdut.xlf.vz)=0.80
.control
* the N controller's simulation, built from source in the run folder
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
