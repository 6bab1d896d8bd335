* ea bench: servo loop phase and gain margins and input-pair overlap
.include ../cells/cp.spice
.include ../cells/ea.spice
.include ../cells/lf.spice
.param vcset=0.9 swon=1 vac1=1 iac1=0
.csparam vddc = {vdd}

vdda vdda 0 {vdd}
* switch commands
vup  sup  0 {swon*vddd}
vupb supb 0 {(1-swon)*vddd}
rup  up  sup  1k
rupb upb supb 1k
rdn  dn  sup  1k
rdnb dnb supb 1k
* ibias, 10 uA
iib 0 ibias dc 10u
rib ibias 0 10meg

* servo loop
xcp up upb dn dnb vc rep vgp ibias ibea vdda 0 cp
xea rep vc vgpe ibea vdda 0 ea
xlf vc 0 lf
* vc is set through 1 MOhm so that the filter, not a source, holds it above 3 kHz.
vset vcs 0 {vcset}
rset vcs vc 1meg

* Tian break at vgp
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), run 1 with vi = 1, run 2 with ii = 1
vi vgp vgpe dc 0 ac {vac1}
ii 0 vgp dc 0 ac {iac1}

* ---- EA alone, input-pair overlap ----
* output at vdda/2, inputs at vcm +- 1 mV
vcm cm 0 dc 0.9
ecp inpx cm 0 0 0
vdp inp2 inpx dc 0.001
vdm inn2 inpx dc -0.001
vo2 out2 0 {vdd/2}
iib2 vdda ib2 dc 5u
rib2 ib2 vdda 10meg
xea2 inp2 inn2 out2 ib2 vdda 0 ea

* ---- start guess, so that every case's operating point converges by Newton ----
* Without these, every case went through gmin or source stepping, and at ff_cold with UP on at
* 0.5 V all three failed and the transient fallback left vc at 0.35 V with the filter still
* charging (review Y7). The figures are solutions at vc = 0.9 V, each a line in vdd with one
* slope below 1.8 V and one above: 1.62 V takes the mean of ss_hot and ss_cold (same vdd, up to
* 0.18 V apart), 1.8 V tt and 1.98 V ff_cold. tn and tp follow vc (tp at most vdda), and xea2
* shares the lines at vcm = 0.9 V.
.param dv = {vdd - 1.8}
.param dl = {min(dv, 0)} dh = {max(dv, 0)}
.param dvc = {vcset - 0.9}
.param nbias = {0.758-0.11*dl+0.01*dh} nib = {0.696-0.11*dl+0.09*dh} nvgp = {1.087+1.45*dl+0.89*dh}
.param ntn = {0.372+0.14*dl-0.11*dh} ntp = {1.477-0.08*dl+0.34*dh} nxa = {0.689-0.05*dl+0.1*dh}
.param ng = {0.248-0.02*dl-0.22*dh} nfa = {1.312+0.92*dl+1.32*dh} nfb = {1.324+0.93*dl+1.3*dh}
.param nvbp = {1.017+1.4*dl+0.94*dh} nvcn = {0.998-0.12*dl-0.18*dh} nvcp = {0.509+1.38*dl+1.35*dh}
.nodeset v(ibias)={nbias} v(ibea)={nib} v(vc)={vcset} v(rep)={vcset} v(vgp)={nvgp} v(vgpe)={nvgp}
.nodeset v(xea.tn)={ntn+0.85*dvc} v(xea.tp)={min(ntp+0.8*dvc, vdd)} v(xea.xa)={nxa}
.nodeset v(xea.ga)={ng} v(xea.gb)={ng} v(xea.fa)={nfa} v(xea.fb)={nfb}
.nodeset v(xea.vbp)={nvbp} v(xea.vcn)={nvcn} v(xea.vcp)={nvcp}
.nodeset v(ib2)={nib} v(xea2.tn)={ntn} v(xea2.tp)={ntp} v(xea2.xa)={nxa}
.nodeset v(xea2.ga)={ng} v(xea2.gb)={ng} v(xea2.fa)={nfa} v(xea2.fb)={nfb}
.nodeset v(xea2.vbp)={nvbp} v(xea2.vcn)={nvcn} v(xea2.vcp)={nvcp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- phase margin, six cases ----
let pmw = 1000
let gmw_on = 1000
let gmw_off = 1000
let nok = 0
foreach st 1 0
  foreach vv 0.5 0.9 1.3
    alterparam swon = $st
    alterparam vcset = $vv
    alterparam vac1 = 1
    alterparam iac1 = 0
    reset
    * Check the operating point: at a DC solution no current charges the filter or the inn
    * low-pass, so vz and innf equal vc. A transient fallback that stopped early leaves them apart.
    save vc xlf.vz xea.innf
    op
    let dcerr = abs(v(vc) - v(xlf.vz)) + abs(v(vc) - v(xea.innf))
    let vcop = v(vc)
    set dcerrs = "$&dcerr"
    set vcops = "$&vcop"
    save vgp vi#branch
    * one point at 0.01 Hz for T(0), whose sign tells negative from positive feedback
    ac lin 1 0.01 0.01
    let v1z = v(vgp)
    let i1z = i(vi)
    set q1 = $curplot
    ac dec 20 1e3 1e9
    let v1 = v(vgp)
    let i1 = i(vi)
    set p1 = $curplot
    alterparam vac1 = 0
    alterparam iac1 = 1
    reset
    save vgp vi#branch
    ac lin 1 0.01 0.01
    let v2z = v(vgp)
    let i2z = i(vi)
    let t0 = -1/(1 - 1/(2*({$q1}.i1z*v2z - {$q1}.v1z*i2z) + {$q1}.v1z + i2z))
    let t0r = real(t0)
    set t0s = "$&t0r"
    ac dec 20 1e3 1e9
    let v2 = v(vgp)
    let i2 = i(vi)
    let tl = -1/(1 - 1/(2*({$p1}.i1*v2 - {$p1}.v1*i2) + {$p1}.v1 + i2))
    let tm = mag(tl)
    let tp = 180/pi*cph(tl)
    let tdc = tm[0]
    if $st = 1
      set sname = on
    else
      set sname = off
    end
    set vname = "$vv"
    * Clear fu and phu first because a failed meas keeps the previous case's value.
    let fu = -1
    let phu = 0
    * Take the last fall through 1 because with both switches on the gain can start below 1.
    meas ac fu when tm=1 fall=last
    meas ac phu find tp when tm=1 fall=last
    let tpk = vecmax(tm)
    echo "vc_{$sname}_{$vname} = $vcops"
    echo "t0_{$sname}_{$vname} = $t0s"
    if $dcerrs > 1e-6
      echo "note: case {$sname} {$vname}: the operating point is not a DC solution (vz and innf $dcerrs V off vc)"
      let pm = -180
    else
      * T(0) below -1 puts a closed-loop pole on the positive real axis: the balance is unstable
      * (a servo with swapped inputs). The nodesets let it balance, and 180 + phu reads above 180.
      if $t0s < -1
        echo "note: case {$sname} {$vname}: positive feedback, the balance is unstable (T(0) = $t0s)"
        let pm = -180
      else
        if tpk > 1 and fu > 0
          let pm = 180 + phu
          let fum = fu / 1e6
          echo "ugf_{$sname}_{$vname}_mhz = $&fum"
          let nok = nok + 1
        else
          echo "note: case {$sname} {$vname}: the loop gain never falls through 1 (dc gain $&tdc, peak $&tpk)"
          let pm = -180
        end
      end
    end
    echo "pm_{$sname}_{$vname} = $&pm"
    * Gain margin, from the same loop gain: |T| in dB below 0 where the phase first falls
    * through -180 deg. Cleared first because a failed meas keeps the previous case's value.
    let f180 = -1
    let t180 = -1
    meas ac f180 when tp=-180 fall=1
    meas ac t180 find tm when tp=-180 fall=1
    if pm < -179
      * no valid balance or no crossover: the margin fails with the phase margin
      let gm = -99
    else
      if f180 > 0 and t180 > 0
        let gm = -20*log10(t180)
        let f180m = f180 / 1e6
        echo "f180_{$sname}_{$vname}_mhz = $&f180m"
      else
        echo "note: case {$sname} {$vname}: the phase never reaches -180 deg up to 1 GHz (gain margin printed as 99)"
        let gm = 99
      end
    end
    echo "gm_{$sname}_{$vname} = $&gm"
    * loop gain for the datasheet's plot
    wrdata ea_gain_{$sname}_{$vname}.txt tm tp
    echo "tdc_{$sname}_{$vname} = $&tdc"
    if pm < pmw
      let pmw = pm
    end
    if $st = 1
      if gm < gmw_on
        let gmw_on = gm
      end
    else
      if gm < gmw_off
        let gmw_off = gm
      end
    end
  end
end
* worst of the six cases
echo "pm_deg = $&pmw"
* gain margins: worst of UP on, worst of UP off, worst of all six
let gmw = gmw_on
if gmw_off < gmw
  let gmw = gmw_off
end
echo "gm_on_db = $&gmw_on"
echo "gm_off_db = $&gmw_off"
echo "gm_db = $&gmw"
* ---- overlap, Gm against common mode ----
save i(vo2) cm
dc vcm 0 $&vddc 0.05
let gm = i(vo2) / 0.002
let gmmin = vecmin(gm) * 1e6
let gmmax = vecmax(gm) * 1e6
let ratio = gmmin / gmmax
echo "gm_min_us = $&gmmin"
echo "gm_max_us = $&gmmax"
echo "gm_min_ratio = $&ratio"
.endc
.end
