* spo: static phase offset of PFD, pump and filter held at this corner's lock voltage
* 1. The VCO (loaded as in the loop: first divider cell and 50 fF) finds the control voltage at
*    which it runs at 28 x 32 MHz = 896 MHz, in four secant steps from 0.8 and 1.0 V.
* 2. PFD + pump + error amplifier + filter, the filter preset to that voltage (.ic), ref at 32 MHz
*    (200 ps edges through 50 Ohm) and fb a pulse shaped like the divider's mo1 (one VCO period, 1.1 ns,
*    120 ps ramps through 200 Ohm), at three phase offsets. The net charge of one reference cycle is read
*    through a 0 V source under the filter.
* 3. spo_ps = t(fb) - t(ref) at the PFD's pins, at half vddd, where that charge is zero
*    (interpolated between the offsets that bracket it). Mismatch: one sample a run.
.param vctl=0.9
.param vlock=0.9
.param toff=0
.param tref=31.25n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
* ---- the VCO for the lock voltage; vctl = 0 stops it while the pump runs ----
vctls vctls 0 {vctl}
rctl vctls vcv 1k
xvco vcv ckv outv vdda 0 vco
xld ckv vddd 0 c1v mov vddd 0 div23t
coutv outv 0 50f
* ---- PFD, pump, amplifier and filter ----
vrefs refs 0 pulse(0 {vddd} 5n 200p 200p {tref/2-200p} {tref})
rref refs ref 50
vfbs fbs 0 pulse(0 {vddd} {5n+40p+toff} 120p 120p 1.1n {tref})
rfb fbs fb 200
xpfd ref fb up upb dn dnb vddd 0 pfd
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda 0 cp
xea rep vc vgp ib_ea vdda 0 ea
xlf vc lfg lf
vsense lfg 0 0
.ic v(vc)={vlock} v(xlf.vz)={vlock}
.control
* Values pass between runs as strings: a plot's vectors end with the next run.
save v(ckv) v(ref) v(fb) i(vsense) v(vc) v(vddd)
* -- 1. lock voltage: four secant steps on f(vctl) = 896 MHz (fVCO from 10 periods of ck) --
alterparam vctl = 0.8
reset
tran 5p 35n 0 10p
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 10/(tb - ta)
set f1 = "$&f"
meas tran vh avg v(vddd) from=0 to=1n
let vhalf = vh/2
set vhs = "$&vhalf"
alterparam vctl = 1.0
reset
tran 5p 35n 0 10p
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 10/(tb - ta)
set f2 = "$&f"
let vn = 1.0 - ($f2 - 896e6)*(1.0 - 0.8)/($f2 - $f1)
set v3 = "$&vn"
alterparam vctl = $v3
reset
tran 5p 35n 0 10p
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 10/(tb - ta)
set f3 = "$&f"
let vn = $v3 - ($f3 - 896e6)*($v3 - 1.0)/($f3 - $f2)
set v4 = "$&vn"
alterparam vctl = $v4
reset
tran 5p 35n 0 10p
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 10/(tb - ta)
set f4 = "$&f"
let vlock_v = $v4
let f_at_vlock_mhz = $f4/1e6
echo "vlock_v = $&vlock_v"
echo "f_at_vlock_mhz = $&f_at_vlock_mhz"
* -- 2. net charge of one reference cycle at three offsets, VCO stopped --
alterparam vctl = 0
alterparam vlock = $v4
alterparam toff = -40p
reset
tran 2p 55n 0 10p
meas tran tr when v(ref)=$vhs rise=2
meas tran tf when v(fb)=$vhs rise=2
let t1 = tr - 15n
let t2 = tr + 16.25n
meas tran q integ i(vsense) from=$&t1 to=$&t2
let dt = tf - tr
set d0 = "$&dt"
set q0 = "$&q"
alterparam toff = 0
reset
tran 2p 55n 0 10p
meas tran tr when v(ref)=$vhs rise=2
meas tran tf when v(fb)=$vhs rise=2
let t1 = tr - 15n
let t2 = tr + 16.25n
meas tran q integ i(vsense) from=$&t1 to=$&t2
let dt = tf - tr
set d1 = "$&dt"
set q1 = "$&q"
alterparam toff = 40p
reset
tran 2p 55n 0 10p
meas tran tr when v(ref)=$vhs rise=2
meas tran tf when v(fb)=$vhs rise=2
let t1 = tr - 15n
let t2 = tr + 16.25n
meas tran q integ i(vsense) from=$&t1 to=$&t2
let dt = tf - tr
set d2 = "$&dt"
set q2 = "$&q"
* -- 3. where the charge crosses zero, interpolated in the bracketing pair --
let d = vector(3)
let q = vector(3)
let d[0] = $d0
let d[1] = $d1
let d[2] = $d2
let q[0] = $q0
let q[1] = $q1
let q[2] = $q2
let i0 = 0
if q[0]*q[1] > 0
  let i0 = 1
end
let spo = d[i0] - q[i0]*(d[i0+1] - d[i0])/(q[i0+1] - q[i0])
let spo_ps = spo*1e12
let i_eff_ua = (q[2] - q[0])/(d[2] - d[0])*1e6
let q0_fc = q[1]*1e15
echo "spo_ps = $&spo_ps"
echo "i_eff_ua = $&i_eff_ua"
echo "q_at_zero_offset_fc = $&q0_fc"
.endc
.end
