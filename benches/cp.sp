* cp bench: pump UP and DN currents against vc
.include ../cells/cp.spice
.include ../cells/ea.spice
.csparam mcmm = {MC_MM_SWITCH}

* supplies, split per block
vcpa vdda_cpa 0 {vdd}
veaa vdda_eaa 0 {vdd}
vcpb vdda_cpb 0 {vdd}
veab vdda_eab 0 {vdd}
vhi  dhi 0 {vddd}

* swept vc and ammeters
* We read I_up as copy a's net current plus copy b's I_dn. DN is a plain mirror of ibias,
* so copy b's UP current, steered into rep, does not move its I_dn.
vcs vcs 0 dc 0.9
vsa vcs vc_a dc 0
vsb vcs vc_b dc 0

* ---- copy a: both switches on ----
* commands through 1 kOhm
rupa  up_a  dhi 1k
rupba upb_a 0   1k
rdna  dn_a  dhi 1k
rdnba dnb_a 0   1k
* ibias, 10 uA, 10 MOhm
iiba 0 ib_a dc 10u
rrba ib_a 0 10meg
xcpa up_a upb_a dn_a dnb_a vc_a rep_a vgp_a ib_a ibea_a vdda_cpa 0 cp
xeaa rep_a vc_a vgp_a ibea_a vdda_eaa 0 ea

* ---- copy b: DN only ----
rupb  up_b  0   1k
rupbb upb_b dhi 1k
rdnb  dn_b  dhi 1k
rdnbb dnb_b 0   1k
iibb 0 ib_b dc 10u
rrbb ib_b 0 10meg
xcpb up_b upb_b dn_b dnb_b vc_b rep_b vgp_b ib_b ibea_b vdda_cpb 0 cp
xeab rep_b vc_b vgp_b ibea_b vdda_eab 0 ea

* kick into copy a's vgp at 10 ns, for the stability check
ikick 0 vgp_a pulse(0 1u 10n 1n 1n 10n 1)

* start guess at 0.9 V
* Set these so the first point converges without gmin stepping, because after a gmin-stepped
* first point every later point was gmin-stepped again. A poor guess costs only time.
.param dv = {vdd - 1.8}
.nodeset v(ib_a)=0.76 v(ib_b)=0.76 v(ibea_a)={0.69+0.07*dv} v(ibea_b)={0.69+0.07*dv}
.nodeset v(rep_a)=0.9 v(rep_b)=0.9 v(vgp_a)={1.09+0.93*dv} v(vgp_b)={1.21+0.87*dv}
.nodeset v(xeaa.tn)={0.37-0.08*dv} v(xeaa.tp)={1.48+0.34*dv} v(xeaa.xa)={0.69+0.09*dv}
.nodeset v(xeaa.ga)={0.25-0.2*dv} v(xeaa.gb)={0.25-0.2*dv}
.nodeset v(xeaa.fa)={1.31+1.27*dv} v(xeaa.fb)={1.33+1.22*dv}
.nodeset v(xeab.tn)={0.37-0.08*dv} v(xeab.tp)={1.48+0.34*dv} v(xeab.xa)={0.69+0.09*dv}
.nodeset v(xeab.ga)={0.25-0.2*dv} v(xeab.gb)={0.25-0.2*dv}
.nodeset v(xeab.fa)={1.31+1.27*dv} v(xeab.fb)={1.36+1.1*dv}

.control
set num_threads=1
save vcs i(vsa) i(vsb) i(vcpa) i(veaa)
* sweep 1.3 to 0.5 V
dc vcs 1.3 0.5 -0.05
if length(v(vcs)) < 17
  echo "cp bench: dc sweep 1.3 to 0.5 V failed"
  quit
end
let idn = i(vsb)
let iup = -i(vsa) + idn
let mm = (iup - idn) / idn * 100
* worst signed mismatch
let mx = vecmax(mm)
let mn = vecmin(mm)
let worst = mx
if -mn > mx
  let worst = mn
end
* currents at 0.9 V
let icp = -i(vcpa)
let iea = -i(veaa)
meas dc iup_09 find iup at=0.9
meas dc idn_09 find idn at=0.9
meas dc icp_09 find icp at=0.9
meas dc iea_09 find iea at=0.9
set worstv = "$&worst"
if iup_09 > 0
  let a = iup_09 * 1e6
  echo "i_up_ua = $&a"
end
if idn_09 > 0
  let a = idn_09 * 1e6
  echo "i_dn_ua = $&a"
end
if icp_09 > 0
  let a = icp_09 * 1e6
  let b = iea_09 * 1e6
  let c = (icp_09 + iea_09) * 1e6
  echo "i_cp_ua = $&a"
  echo "i_ea_ua = $&b"
  echo "i_supply_ua = $&c"
end
* stability, nominal run only
* The nodesets let the DC sweep settle on an unstable balance too (a servo with its inputs
* swapped), so the servo must also hold its current after a kick.
if mcmm < 0.5
  let ia_dc = 0
  meas dc ia_dc find i(vsa) at=0.9
  set iadc = "$&ia_dc"
  set idn0 = "$&idn_09"
  save i(vsa)
  tran 0.5n 300n
  let ia_end = 0
  meas tran ia_end avg i(vsa) from=250n to=300n
  let drift = abs(ia_end - $iadc) / abs($idn0) * 100
  echo "kick_drift_pct = $&drift"
  if drift > 1
    echo "cp bench: the servo does not return after a kick at 0.9 V"
    set worstv = 999
  end
end
echo "mismatch_pct = $worstv"
* start-up floor, nominal run only
if mcmm < 0.5
  dc vcs 0.5 0 -0.025
  if length(v(vcs)) < 21
    echo "cp bench: dc sweep 0.5 to 0 V failed"
    quit
  end
  let iupl = -i(vsa) + i(vsb)
  let iupmin = vecmin(iupl) * 1e6
  echo "i_up_min_ua = $&iupmin"
end
.endc
.end
