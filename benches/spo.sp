* spo bench: static phase offset at the lock voltage
.include benches/refclock.inc
.include benches/fbdrive.inc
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
* ref 32 MHz, the loop deck's squared sine, rising through vddd/2 at 5.1 ns
xref ref refclock delay=5.1n period={tref}
* fb as the loop makes it, from ya, the TSPC stage-2 node that pulls qb up (a 60 ps ramp)
vyas ya 0 pulse({vddd} 0 {5n+toff-60p} 60p 60p 1n {tref})
xfb ya fb vddd fbdrive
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
* Gear, as in the loop deck: with trapezoidal steps a four-cycle run at ss_cold stopped at the third
* reference edge ("timestep too small").
.option method=gear
.control
* Pass values between runs as strings, because a plot's vectors end with the next run. Preset
* each measure to a failing value, because a failed meas keeps the previous run's.
save v(ckv) v(ref) v(fb) i(vsense) v(vddd) v(xcp.en) v(xcp.nf2) v(vdda)
* ---- lock voltage ----
* Four periods from the second rise: the lock voltage moves the offset by 0.005 ps a mV, so the
* search needs tens of mV, not the 10 periods of three runs that cost half the bench. A 20 ps step
* bound, not 10: these runs were two thirds of a sample's time, and the frequency they need is
* loose (1% is about 10 mV, 0.05 ps of offset).
* run at 0.8 V, the slowest of the three: its sixth rise came at 7.51 ns at most (ss_cold under
* mismatch, CI of aeff0ec), so 9 ns; a run that misses it leaves f at 0 and the bench prints its
* failure
tran 5p 9n 0 20p
* half vddd for edge times
meas tran vh avg v(vddd) from=0 to=1n
let vhalf = vh/2
set vhs = "$&vhalf"
* fb stage's delay at toff = 0: the charge runs centre fb's edge on ref's with it
let tr = 0
let tf = 0
meas tran tr when v(ref)=$vhs rise=1
meas tran tf when v(fb)=$vhs rise=1
let dst = tf - tr
set dstage = "$&dst"
* frequency over 4 periods
let ta = 0
let tb = 0
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=6
let f = 0
if tb > ta
  let f = 4/(tb - ta)
end
set f1 = "$&f"
* the run at 1.0 V is faster: end it just past this run's last edge
let tstop = tb + 0.1n
set tvco = "$&tstop"
* run at 1.0 V
alter vctls dc = 1.0
tran 5p $tvco 0 20p
let ta = 0
let tb = 0
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=6
let f = 0
if tb > ta
  let f = 4/(tb - ta)
end
set f2 = "$&f"
* secant step to 896 MHz
let vn = 0
if $f2 > $f1
  let vn = 1.0 - ($f2 - 896e6)*(1.0 - 0.8)/($f2 - $f1)
end
set v3 = "$&vn"
alter vctls dc = $v3
* run at the secant point, near 896 MHz at every corner: its sixth rise came at 6.10 ns at most
* (CI of aeff0ec), so 7.5 ns
tran 5p 7.5n 0 20p
let ta = 0
let tb = 0
meas tran ta when v(ckv)=0.9 rise=2
meas tran tb when v(ckv)=0.9 rise=6
let f = 0
if tb > ta
  let f = 4/(tb - ta)
end
set f3 = "$&f"
let vlock_v = $v3
let f_at_vlock_mhz = $f3/1e6
echo "vlock_v = $&vlock_v"
echo "f_at_vlock_mhz = $&f_at_vlock_mhz"
* ---- charge per reference cycle ----
* Four reference cycles a run and the charge of the last full cycle: the pump carries state from
* cycle to cycle (at ss_cold the DN path's node nd1 recovers over the whole period, and before
* the floor's keeper its nf2 climbed for several cycles), so a single cycle from the operating
* point read the offset 25 ps low there. Three cycles before the read one leave 0.2 ps.
* 200 ps step bound: the pulses set their own steps, and between them nothing moves but the
* servo's settling. 10 ps cost three times as long as 100 ps for the same figure within the runs'
* 0.5 ps scatter, and 200 ps took a fifth off the charge runs (design notes, spo's run length).
alterparam vctl = 0
alterparam vcoon = 0
alterparam vlock = $v3
* first offset, fb 40 ps before ref
let tof = -40p - $dstage
set toff0 = "$&tof"
alterparam toff = $toff0
reset
tran 5p 116.5n 0 200p
let tr = 0
let tf = 0
let q = 0
meas tran tr when v(ref)=$vhs rise=4
meas tran tf when v(fb)=$vhs rise=4
* one full cycle around the fourth ref edge, ending where the run ends
let t1 = tr - 14n
let t2 = tr + 17.25n
if tr > 0
  meas tran q integ i(vsense) from=$&t1 to=$&t2
end
let dt = tf - tr
set d0 = "$&dt"
set q0 = "$&q"
* floor enable, 0 V off
let en = 9
meas tran en avg v(xcp.en) from=1n to=116n
set en0 = "$&en"
* floor's nf2, highest excursion above vdda (nf2 - vdda, at most 0 within the rail)
let nf2d = 9
if tr > 0
  let nf2x = v(xcp.nf2) - v(vdda)
  meas tran nf2d max nf2x from=0 to=116.5n
end
set nf2a = "$&nf2d"
* second offset, fb 40 ps after ref
let tof = 40p - $dstage
set toff1 = "$&tof"
alterparam toff = $toff1
reset
tran 5p 116.5n 0 200p
let tr = 0
let tf = 0
let q = 0
meas tran tr when v(ref)=$vhs rise=4
meas tran tf when v(fb)=$vhs rise=4
let t1 = tr - 14n
let t2 = tr + 17.25n
if tr > 0
  meas tran q integ i(vsense) from=$&t1 to=$&t2
end
let dt = tf - tr
set d1 = "$&dt"
set q1 = "$&q"
let nf2d = 9
if tr > 0
  let nf2x = v(xcp.nf2) - v(vdda)
  meas tran nf2d max nf2x from=0 to=116.5n
end
set nf2b = "$&nf2d"
* ---- nf2 within the rails ----
* nf2_max_v: the larger of the two charge runs' max of v(nf2) - vdda; 9 if a run failed
let nf2max = $nf2a
if $nf2b > nf2max
  let nf2max = $nf2b
end
echo "nf2_max_v = $&nf2max"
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
