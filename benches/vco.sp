* vco: f(vc) from 0.5 V to vdda, lock voltage, KVCO and supply current at the lock point
* Ten copies of the vco run side by side, each at one control voltage (0.5 to 1.3 V by 0.1 V, and
* vdda), each loaded as in the loop: vc from a DC source through 10 kOhm (the pump's output
* resistance is far higher; 10 kOhm keeps the node's DC exact) with the loop filter lf on vc; ck
* into the first divider cell; out into 50 fF; nb from its own copy of the pump's ibias diode.
* Everything is fed from {vdd} alone (the vco rows replace vdd and temperature).
* Figures: f_lo_mhz (vc = 0.5 V), f_hi_mhz (1.3 V), f_vdda_mhz (vc = vdda); v_lock_v, the vc where
* f = 896 MHz (N = 28), linear between the two copies that bracket it; kvco_ghz_per_v, the slope of
* that 0.1 V segment; i_vco_ua, the mean supply current interpolated the same way (buffers
* included, ibias not). No bracket: all three print -1.
* Frequency: 10 periods of ck, from its 6th to its 16th rising crossing of vdd/2.
vsup vdd 0 {vdd}
* ck drives the first divider cell (div23t, mi high and p = 0 as at N = 28, its outputs into an
* estimated 5 fF each, about the next cell's clock input) plus the ck wire of the top level (cwck in
* cells/hogback.spice, 5 fF)
* vdd: the copy's sensed supply; vb: the bias's supply, not sensed
.subckt vcoload vcs ck out vdd vb
rvc vcs vc 10k
xlf vc 0 lf
xv vc ck out nb vdd 0 vco
xdiv ck vdd 0 dco dmo vdd 0 div23t
cdco dco 0 5f
cdmo dmo 0 5f
cwck ck 0 5f
cout out 0 50f
* the SoC's 10 uA with 10 MOhm into the pump's diode (four units w = 4, l = 10, as in cp)
ib vb nb dc 10u
rib vb nb 10meg
xmb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vcoload
* copies 0 to 8 at 0.5 to 1.3 V, copy 9 at vdda; one sense source each
vc0 s0 0 0.5
vc1 s1 0 0.6
vc2 s2 0 0.7
vc3 s3 0 0.8
vc4 s4 0 0.9
vc5 s5 0 1.0
vc6 s6 0 1.1
vc7 s7 0 1.2
vc8 s8 0 1.3
vc9 s9 0 {vdd}
vi0 vdd d0 0
vi1 vdd d1 0
vi2 vdd d2 0
vi3 vdd d3 0
vi4 vdd d4 0
vi5 vdd d5 0
vi6 vdd d6 0
vi7 vdd d7 0
vi8 vdd d8 0
vi9 vdd d9 0
x0 s0 ck0 out0 d0 vdd vcoload
x1 s1 ck1 out1 d1 vdd vcoload
x2 s2 ck2 out2 d2 vdd vcoload
x3 s3 ck3 out3 d3 vdd vcoload
x4 s4 ck4 out4 d4 vdd vcoload
x5 s5 ck5 out5 d5 vdd vcoload
x6 s6 ck6 out6 d6 vdd vcoload
x7 s7 ck7 out7 d7 vdd vcoload
x8 s8 ck8 out8 d8 vdd vcoload
x9 s9 ck9 out9 d9 vdd vcoload
* defined start: one ring node of each copy held low in the operating point
.ic v(x0.xv.r1)=0 v(x1.xv.r1)=0 v(x2.xv.r1)=0 v(x3.xv.r1)=0 v(x4.xv.r1)=0
+ v(x5.xv.r1)=0 v(x6.xv.r1)=0 v(x7.xv.r1)=0 v(x8.xv.r1)=0 v(x9.xv.r1)=0
.control
save v(vdd) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9)
+ i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7) i(vi8) i(vi9)
tran 2p 45n 0 10p
let vh = v(vdd)[1]/2
* f in MHz and current in uA of each copy
let fc = vector(10)
let ic = vector(10)
foreach k 0 1 2 3 4 5 6 7 8 9
  let ta = 0
  let tb = 0
  let ia = 0
  meas tran ta when v(ck$k)=vh rise=6
  meas tran tb when v(ck$k)=vh rise=16
  let fc[$k] = 10e-6/(tb - ta)
  meas tran ia avg i(vi$k) from=ta to=tb
  let ic[$k] = ia*1e6
end
let f_lo = fc[0]
let f_hi = fc[8]
let f_top = fc[9]
echo "f_lo_mhz = $&f_lo"
echo "f_hi_mhz = $&f_hi"
echo "f_vdda_mhz = $&f_top"
* lock point: first 0.1 V segment of copies 0 to 8 across 896 MHz
let fl = 896
let vlock = -1
let kvco = -1
let ilock = -1
let j = 0
while j < 8
  let j1 = j + 1
  if (vlock < 0) & (fc[j] le fl) & (fc[j1] gt fl)
    let x = (fl - fc[j])/(fc[j1] - fc[j])
    let vlock = 0.5 + 0.1*(j + x)
    let kvco = (fc[j1] - fc[j])/0.1/1e3
    let ilock = ic[j] + x*(ic[j1] - ic[j])
  end
  let j = j + 1
end
echo "v_lock_v = $&vlock"
echo "kvco_ghz_per_v = $&kvco"
echo "i_vco_ua = $&ilock"
* the curve between, for the table
foreach k 06 07 08 09 10 11 12
  let fk = fc[$k - 5]
  echo "f{$k}_mhz = $&fk"
end
.endc
.end
