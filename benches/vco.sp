* vco: f(vc) from 0.5 V to vdda, lock voltage, KVCO and supply current at the lock point
* One copy of the vco runs at each control voltage in turn (0.5 to 1.3 V by 0.1 V, and vdda),
* loaded as in the loop: vc from a DC source through 10 kOhm (the pump's output
* resistance is far higher; 10 kOhm keeps the node's DC exact) with the loop filter lf on vc; ck
* into the first divider cell; out into 50 fF; nb from its own copy of the pump's ibias diode.
* Everything is fed from {vdd} alone (the vco rows replace vdd and temperature).
* Figures: f_lo_mhz (vc = 0.5 V), f_hi_mhz (1.3 V), f_vdda_mhz (vc = vdda); v_lock_v, the vc where
* f = 896 MHz (N = 28), linear between the two points that bracket it; kvco_ghz_per_v, the slope of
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
.csparam vsupply = {vdd}
* one copy, its control voltage stepped by alter: 0.5 to 1.3 V by 0.1 V, then vdda
vc0 s0 0 0.5
vi0 vdd d0 0
x0 s0 ck0 out0 d0 vdd vcoload
* defined start: one ring node held low in the operating point
.ic v(x0.xv.r1)=0
.control
save v(vdd) v(ck0) i(vi0)
setplot const
let fc = vector(10)
let ic = vector(10)
* Each run ends 1 ns after the previous, slower one's 16th edge; the first allows 560 MHz. A run
* too short for its edges prints -1 for its frequency.
let tstop = 32n
foreach k 0 1 2 3 4 5 6 7 8 9
  if $k < 9
    let vcs = 0.5 + 0.1*$k
  else
    let vcs = const.vsupply
  end
  alter vc0 dc = $&vcs
  * 8 ps bound: ten copies side by side ran at 6.4 ps a step, and one copy with a 10 ps bound
  * read the fastest points up to 0.8 MHz lower
  tran 2p $&const.tstop 0 8p
  let vh = v(vdd)[1]/2
  let ta = 0
  let tb = 0
  let ia = 0
  meas tran ta when v(ck0)=vh rise=6
  meas tran tb when v(ck0)=vh rise=16
  if (ta > 0) & (tb > ta)
    let const.fc[$k] = 10e-6/(tb - ta)
    meas tran ia avg i(vi0) from=ta to=tb
    let const.ic[$k] = ia*1e6
    let const.tstop = tb + 1n
  else
    echo "note: vc = $&vcs V, no 16th edge of ck"
    let const.fc[$k] = -1
    let const.ic[$k] = -1
  end
end
setplot const
let f_lo = fc[0]
let f_hi = fc[8]
let f_top = fc[9]
echo "f_lo_mhz = $&f_lo"
echo "f_hi_mhz = $&f_hi"
echo "f_vdda_mhz = $&f_top"
* lock point: first 0.1 V segment of points 0 to 8 across 896 MHz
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
