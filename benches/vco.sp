* vco: f(vc) at 0.5 V, 1.3 V and vdda, KVCO near 0.9 V and supply current at 0.9 V
* Six copies of the vco run side by side, each at one control voltage, each loaded as in the loop:
* vc from a DC source through 10 kOhm (the pump's output resistance is far higher; 10 kOhm keeps the
* node's DC exact) with the loop filter lf on vc; ck into the first divider cell; out into 50 fF.
* Everything is fed from {vdd} alone (the vco rows replace vdd and temperature).
* Figures: f_lo_mhz (vc = 0.5 V), f_hi_mhz (1.3 V), f_vdda_mhz (vc = vdda), kvco_ghz_per_v
* (f(0.95 V) - f(0.85 V)) / 0.1 V, i_vco_ua (mean supply current at vc = 0.9 V, buffers included).
* Frequency: 10 periods of ck, from its 6th to its 16th rising crossing of vdd/2.
.param vlo=0.5 vhi=1.3 vka=0.85 vkb=0.95 vmid=0.9
vsup vdd 0 {vdd}
* ck drives the first divider cell (div23t, mi high and p = 0 as at N = 28, its outputs into an
* estimated 5 fF each, about the next cell's clock input) plus the ck wire of the top level (cwck in
* cells/hogback.spice, 5 fF)
* one sense source per copy, for its supply current
.subckt vcoload vcs ck out vdd
rvc vcs vc 10k
xlf vc 0 lf
xv vc ck out vdd 0 vco
xdiv ck vdd 0 dco dmo vdd 0 div23t
cdco dco 0 5f
cdmo dmo 0 5f
cwck ck 0 5f
cout out 0 50f
.ends vcoload
vlo slo 0 {vlo}
vhi shi 0 {vhi}
vtop stop 0 {vdd}
vka ska 0 {vka}
vkb skb 0 {vkb}
vmid smid 0 {vmid}
vilo vdd dlo 0
vihi vdd dhi 0
vitop vdd dtop 0
vika vdd dka 0
vikb vdd dkb 0
vimid vdd dmid 0
xlo slo cklo outlo dlo vcoload
xhi shi ckhi outhi dhi vcoload
xtop stop cktop outtop dtop vcoload
xka ska ckka outka dka vcoload
xkb skb ckkb outkb dkb vcoload
xmid smid ckmid outmid dmid vcoload
* defined start: one ring node of each copy held low in the operating point
.ic v(xlo.xv.r1)=0 v(xhi.xv.r1)=0 v(xtop.xv.r1)=0 v(xka.xv.r1)=0 v(xkb.xv.r1)=0 v(xmid.xv.r1)=0
.control
save v(vdd) v(cklo) v(ckhi) v(cktop) v(ckka) v(ckkb) v(ckmid) i(vimid)
tran 2p 40n 0 10p
let vh = v(vdd)[1]/2
foreach k lo hi top ka kb mid
  let t1_$k = 0
  let t2_$k = 0
  meas tran t1_$k when v(ck$k)=vh rise=6
  meas tran t2_$k when v(ck$k)=vh rise=16
end
if t2_lo > t1_lo
  if t1_lo > 0
    let f_lo = 10e-6/(t2_lo - t1_lo)
    echo "f_lo_mhz = $&f_lo"
  end
end
if t2_hi > t1_hi
  if t1_hi > 0
    let f_hi = 10e-6/(t2_hi - t1_hi)
    echo "f_hi_mhz = $&f_hi"
  end
end
if t2_top > t1_top
  if t1_top > 0
    let f_top = 10e-6/(t2_top - t1_top)
    echo "f_vdda_mhz = $&f_top"
  end
end
if t2_ka > t1_ka
  if t1_ka > 0
    if t2_kb > t1_kb
      if t1_kb > 0
        let kvco = (10e-6/(t2_kb - t1_kb) - 10e-6/(t2_ka - t1_ka)) / 0.1 / 1e3
        echo "kvco_ghz_per_v = $&kvco"
      end
    end
  end
end
if t2_mid > t1_mid
  if t1_mid > 0
    let f_mid = 10e-6/(t2_mid - t1_mid)
    echo "f_mid_mhz = $&f_mid"
    meas tran imid avg i(vimid) from=t1_mid to=t2_mid
    let i_vco = imid*1e6
    echo "i_vco_ua = $&i_vco"
  end
end
.endc
.end
