* spo bench: static phase offset at the lock voltage
* parameters the runs change
.param vctl=0.8
.param vcoon=1
.param vlock=0.9
.param toff=0
.param tref=31.25n
* supplies and ibias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
* ---- VCO for the lock voltage ----
* The charge runs set vcoon = 0 to take this supply away, because at vctl = 0 the offset current
* still ran the ring and its edges held every step at the 10 ps bound.
vctls vctls 0 {vctl}
rctl vctls vcv 1k
vddv vddv 0 {vdd*vcoon}
xvco vcv ckv outv ibias vddv 0 vco
* loop load, first divider cell
xld ckv vddd 0 c1v mov vddd 0 div23t
coutv outv 0 50f
* ---- PFD, pump, amplifier and filter ----
* ref 32 MHz, fb like mo1
* The 40 ps in fb's delay aligns the 50% points of the 200 ps and 120 ps ramps.
vrefs refs 0 pulse(0 {vddd} 5n 200p 200p {tref/2-200p} {tref})
rref refs ref 50
vfbs fbs 0 pulse(0 {vddd} {5n+40p+toff} 120p 120p 1.1n {tref})
rfb fbs fb 200
xpfd ref fb up upb dn dnb vddd 0 pfd
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda 0 cp
xea rep vc vgp ib_ea vdda 0 ea
* filter, charge sensed below it
xlf vc lfg lf
vsense lfg 0 0
* filter preset to vlock
.ic v(vc)={vlock} v(xlf.vz)={vlock}
* Start the core idle, because under mismatch it can otherwise start with DN set.
.ic v(xpfd.a)=0 v(xpfd.d)=0
* one ring node low
.ic v(xvco.r1)=0
* servo start guess at vlock
* Without these nodesets every operating point went through gmin stepping (about 850 iterations
* against 40).
.param dv = {vdd - 1.8}
.param dvc = {vlock - 0.9}
.nodeset v(ibias)=0.76 v(ib_ea)={0.69+0.07*dv} v(rep)={vlock} v(vgp)={1.09+0.93*dv}
.nodeset v(xea.tn)={0.37-0.08*dv+0.85*dvc} v(xea.tp)={1.48+0.34*dv+0.8*dvc} v(xea.xa)={0.69+0.09*dv}
.nodeset v(xea.ga)={0.25-0.2*dv} v(xea.gb)={0.25-0.2*dv}
.nodeset v(xea.fa)={1.31+1.27*dv} v(xea.fb)={1.33+1.22*dv}
.control
* Pass values between runs as strings, because a plot's vectors end with the next run. Preset
* each measure to a failing value, because a failed meas keeps the previous run's.
save v(ckv) v(ref) v(fb) i(vsense) v(vc) v(vddd)
* ---- lock voltage ----
* run at 0.8 V
tran 5p 19n 0 10p
* frequency over 10 periods
let ta = 0
let tb = 0
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 0
if tb > ta
  let f = 10/(tb - ta)
end
set f1 = "$&f"
* run at 1.0 V
alter vctls dc = 1.0
let tstop = tb + 1n
tran 5p $&tstop 0 10p
let ta = 0
let tb = 0
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 0
if tb > ta
  let f = 10/(tb - ta)
end
set f2 = "$&f"
* secant step to 896 MHz
let vn = 0
if $f2 > $f1
  let vn = 1.0 - ($f2 - 896e6)*(1.0 - 0.8)/($f2 - $f1)
end
set v3 = "$&vn"
alter vctls dc = $v3
* run at the secant point
tran 5p 16n 0 10p
let ta = 0
let tb = 0
meas tran ta when v(ckv)=0.9 rise=3
meas tran tb when v(ckv)=0.9 rise=13
let f = 0
if tb > ta
  let f = 10/(tb - ta)
end
set f3 = "$&f"
* half vddd for edge times
meas tran vh avg v(vddd) from=0 to=1n
let vhalf = vh/2
set vhs = "$&vhalf"
let vlock_v = $v3
let f_at_vlock_mhz = $f3/1e6
echo "vlock_v = $&vlock_v"
echo "f_at_vlock_mhz = $&f_at_vlock_mhz"
* ---- charge per reference cycle ----
* first offset, VCO off
alterparam vctl = 0
alterparam vcoon = 0
alterparam vlock = $v3
alterparam toff = -40p
reset
tran 2p 22n 0 10p
let tr = 0
let tf = 0
let q = 0
meas tran tr when v(ref)=$vhs rise=1
meas tran tf when v(fb)=$vhs rise=1
* charge around the ref edge
let t1 = tr - 4n
let t2 = tr + 16.25n
if tr > 0
  meas tran q integ i(vsense) from=$&t1 to=$&t2
end
let dt = tf - tr
set d0 = "$&dt"
set q0 = "$&q"
* floor enable, 0 V off
let en = 9
meas tran en avg v(xcp.en) from=1n to=22n
set en0 = "$&en"
* second offset, fb edge only
let vtop = 2*$vhs
alter @vfbs[pulse] = [ 0 $&vtop 5.08n 120p 120p 1.1n 31.25n ]
tran 2p 22n 0 10p
let tr = 0
let tf = 0
let q = 0
meas tran tr when v(ref)=$vhs rise=1
meas tran tf when v(fb)=$vhs rise=1
let t1 = tr - 4n
let t2 = tr + 16.25n
if tr > 0
  meas tran q integ i(vsense) from=$&t1 to=$&t2
end
let dt = tf - tr
set d1 = "$&dt"
set q1 = "$&q"
* ---- zero-charge crossing ----
let d0 = $d0
let d1 = $d1
let q0 = $q0
let q1 = $q1
let fl = $f3/1e6
let slope = 0
if d1 > d0
  let slope = (q1 - q0)/(d1 - d0)
end
* lock window and pump gain
if fl > 880 and fl < 912 and slope > 20e-6
  let spo = d0 - q0/slope
  let spo_ps = spo*1e12
  let i_eff_ua = slope*1e6
  echo "spo_ps = $&spo_ps"
  echo "i_eff_ua = $&i_eff_ua"
  echo "floor_en_v = $en0"
else
  echo "note: no lock voltage or no pump gain (f $&fl MHz, slope $&slope A)"
  echo "spo_ps = 9999"
end
.endc
.end
