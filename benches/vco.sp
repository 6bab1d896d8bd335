* vco bench: f(vc), lock voltage, KVCO and supply current
vsup vdd 0 {vdd}
* VCO with its loop load
* vb feeds the bias diode, so that its current stays out of the sensed vdd.
.subckt vcoload vcs ck out vdd vb
* 10 kOhm, vc exact at DC
rvc vcs vc 10k
xlf vc 0 lf
xv vc ck out nb vdd 0 vco
* first divider cell, N = 28
xdiv ck vdd 0 dco dmo vdd 0 div23t
* next cell's clock input
cdco dco 0 5f
cdmo dmo 0 5f
* top-level ck wire
cwck ck 0 5f
cout out 0 50f
* ibias, 10 uA with 10 MOhm
ib vb nb dc 10u
rib vb nb 10meg
* ibias diode as in cp
xmb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vcoload
.csparam vsupply = {vdd}
* one copy, vc by alter
vc0 s0 0 0.5
vi0 vdd d0 0
x0 s0 ck0 out0 d0 vdd vcoload
* one ring node low
.ic v(x0.xv.r1)=0
.control
save v(vdd) v(ck0) i(vi0)
setplot const
let fc = vector(10)
let ic = vector(10)
* first run allows 560 MHz
let tstop = 32n
* ---- 0.5 to 1.3 V, then vdda ----
foreach k 0 1 2 3 4 5 6 7 8 9
  if $k < 9
    let vcs = 0.5 + 0.1*$k
  else
    let vcs = const.vsupply
  end
  alter vc0 dc = $&vcs
  * Keep the step bound at 8 ps, because with 10 ps the fastest points read up to 0.8 MHz low.
  tran 2p $&const.tstop 0 8p
  * 10 periods from the 6th edge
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
    * next run ends 1 ns later
    let const.tstop = tb + 1n
  else
    echo "note: vc = $&vcs V, no 16th edge of ck"
    let const.fc[$k] = -1
    let const.ic[$k] = -1
  end
end
* curve ends
setplot const
let f_lo = fc[0]
let f_hi = fc[8]
let f_top = fc[9]
echo "f_lo_mhz = $&f_lo"
echo "f_hi_mhz = $&f_hi"
echo "f_vdda_mhz = $&f_top"
* lock point, 896 MHz crossing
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
* curve points for the table
foreach k 06 07 08 09 10 11 12
  let fk = fc[$k - 5]
  echo "f{$k}_mhz = $&fk"
end
.endc
.end
