* pfd bench: rising-edge action, reset pulse and UP/DN skew
* fb offset, ref period
.param toff=0
.param tref=31.25n
* two supplies
vdd vddd 0 {vddd}
vdda vdda 0 {vdd}
* ref 32 MHz, fb like mo1
* The 40 ps in fb's delay aligns the 50% points of the 200 ps and 120 ps ramps.
vsrc_ref refs 0 pulse(0 {vddd} 5n 200p 200p {tref/2-200p} {tref})
rref refs ref 50
vsrc_fb fbs 0 pulse(0 {vddd} {5n+40p+toff} 120p 120p 1.1n {tref})
rfb fbs fb 200
xpfd ref fb up upb dn dnb vddd 0 pfd
* pump and filter as load
ibias vdda ibias dc 10u
ribias vdda ibias 10meg
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda 0 cp
xea rep vc vgp ib_ea vdda 0 ea
xlf vc 0 lf
* filter preset to 0.9 V
.ic v(vc)=0.9 v(xlf.vz)=0.9
* Start the core idle, because under mismatch it can otherwise start with DN set.
.ic v(xpfd.a)=0 v(xpfd.d)=0
* servo start guess at 0.9 V
* Without these nodesets every operating point went through gmin stepping.
.param dv = {vdd - 1.8}
.nodeset v(ibias)=0.76 v(ib_ea)={0.69+0.07*dv} v(rep)=0.9 v(vgp)={1.09+0.93*dv}
.nodeset v(xea.tn)={0.37-0.08*dv} v(xea.tp)={1.48+0.34*dv} v(xea.xa)={0.69+0.09*dv}
.nodeset v(xea.ga)={0.25-0.2*dv} v(xea.gb)={0.25-0.2*dv}
.nodeset v(xea.fa)={1.31+1.27*dv} v(xea.fb)={1.33+1.22*dv}
.control
save v(vddd) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xpfd.refi) v(xpfd.fbi) i(vdd)
* ---- run 1, edges aligned ----
tran 2p 72n 0 5p
meas tran vdd_v avg v(vddd) from=0 to=5n
let vh = vdd_v/2
set vhs = "$&vh"
* Take edges in the second cycle, not counted from 0, because under mismatch dn may be high at 0.
* presets that fail each figure
let wup0_r = 1
let wup0_f = 3
let wdn0_r = 2
let wdn0_f = 3
let tup0 = 1
let tdn0 = 2
let tupb0 = 3
let tdnb0 = 3
let wupb0_f = 1
let wupb0_r = 3
let idd = 1
* pulse widths
meas tran wup0_r when v(up)=$vhs rise=1 td=36n
meas tran wup0_f when v(up)=$vhs fall=1 td=$&wup0_r
let wup0 = wup0_f - wup0_r
meas tran wdn0_r when v(dn)=$vhs rise=1 td=36n
meas tran wdn0_f when v(dn)=$vhs fall=1 td=$&wdn0_r
let wdn0 = wdn0_f - wdn0_r
meas tran wupb0_f when v(upb)=$vhs fall=1 td=36n
meas tran wupb0_r when v(upb)=$vhs rise=1 td=$&wupb0_f
let wupb0 = wupb0_r - wupb0_f
* edge times
meas tran tup0 when v(up)=$vhs rise=1 td=36n
meas tran tdn0 when v(dn)=$vhs rise=1 td=36n
meas tran tupb0 when v(upb)=$vhs fall=1 td=36n
meas tran tdnb0 when v(dnb)=$vhs fall=1 td=36n
* vddd current, one cycle
meas tran idd avg i(vdd) from=40n to=71.25n
* run 1 figures
let reset_ps = wdn0*1e12
let reset_up_ps = wup0*1e12
let skew_ps = (tup0 - tdn0)*1e12
let cskew_up_ps = (tup0 - tupb0)*1e12
let cskew_dn_ps = (tdn0 - tdnb0)*1e12
let wdiff_ps = (wupb0 - wdn0)*1e12
let i_pfd_ua = -idd*1e6
echo "reset_ps = $&reset_ps"
echo "reset_up_ps = $&reset_up_ps"
echo "skew_ps = $&skew_ps"
echo "cskew_up_ps = $&cskew_up_ps"
echo "cskew_dn_ps = $&cskew_dn_ps"
echo "wdiff_ps = $&wdiff_ps"
echo "i_pfd_ua = $&i_pfd_ua"
* ---- run 2, ref leads by 1 ns ----
* fb edge moved, no reset
set vtop = "$&vdd_v"
alter @vsrc_fb[pulse] = [ 0 $vtop 6.04n 120p 120p 1.1n 31.25n ]
tran 2p 40n 0 5p
let wupa_r = 1
let wupa_f = 3
let wdna_r = 1
let wdna_f = 1
meas tran wupa_r when v(up)=$vhs rise=1 td=36n
meas tran wupa_f when v(up)=$vhs fall=1 td=$&wupa_r
let wupa = wupa_f - wupa_r
meas tran wdna_r when v(dn)=$vhs rise=1 td=36n
meas tran wdna_f when v(dn)=$vhs fall=1 td=$&wdna_r
let wdna = wdna_f - wdna_r
let ref_lead_ps = (wupa - wdna)*1e12
echo "ref_lead_ps = $&ref_lead_ps"
* ---- run 3, fb leads by 1.5 ns ----
alter @vsrc_fb[pulse] = [ 0 $vtop 3.54n 120p 120p 1.1n 31.25n ]
tran 2p 40n 0 5p
let wupb_r = 1
let wupb_f = 1
let wdnb_r = 1
let wdnb_f = 3
meas tran wupb_r when v(up)=$vhs rise=1 td=34n
meas tran wupb_f when v(up)=$vhs fall=1 td=$&wupb_r
let wupb = wupb_f - wupb_r
meas tran wdnb_r when v(dn)=$vhs rise=1 td=34n
meas tran wdnb_f when v(dn)=$vhs fall=1 td=$&wdnb_r
let wdnb = wdnb_f - wdnb_r
let fb_lead_ps = (wdnb - wupb)*1e12
echo "fb_lead_ps = $&fb_lead_ps"
.endc
.end
