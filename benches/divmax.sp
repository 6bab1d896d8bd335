* divmax bench: divider chain at the fastest VCO
* blocks under test
.include ../cells/vco.spice
.include ../cells/lf.spice
.include ../cells/pfd.spice
.include ../cells/div23t.spice
.include ../cells/div23s.spice
* levels for .control
.csparam vdl = {vddd}
.csparam vhalf = {vdd/2}
* supplies, chain on its own
vsup vdda 0 {vdd}
vchain vdd_div 0 {vddd}
vpfd vdd_pfd 0 {vddd}
* vc at the rail, 10 kOhm
vvc svc 0 {vdd}
rvc svc vc 10k
xlf vc 0 lf
xv vc ck out nb vdda 0 vco
* ibias, 10 uA with 10 MOhm
ib vdda nb dc 10u
rib vdda nb 10meg
* ibias diode as in cp
xmb1 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
cout out 0 50f
* ck wire, about 50 um
cwck ck 0 5f
* program bits through 1 kOhm
vp0 sp0 0 dc 0
vp1 sp1 0 dc 0
vp2 sp2 0 dc 0
vp3 sp3 0 dc 0
rp0 sp0 p0 1k
rp1 sp1 p1 1k
rp2 sp2 p2 1k
rp3 sp3 p3 1k
* chain as at top level
xd1 ck m2 p0 c1 fb vdd_div 0 div23t
xd2 c1 m3 p1 c2 m2 vdd_div 0 div23s
xd3 c2 m4 p2 c3 m3 vdd_div 0 div23s
xd4 c3 vdd_div p3 c4 m4 vdd_div 0 div23s
* fb wire, about 150 um
cwfb fb 0 15f
* PFD as fb's load
rref 0 ref 1k
xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
* defined start, ring and cells
.ic v(xv.r1)=0
+ v(xd1.qb)={vddd} v(xd1.sw)=0 v(xd1.mb)={vddd}
+ v(xd2.qb)={vddd} v(xd2.sw)=0 v(xd2.mb)={vddd} v(xd2.ma)=0 v(xd2.bm)=0
+ v(xd3.qb)={vddd} v(xd3.sw)=0 v(xd3.mb)={vddd} v(xd3.ma)=0 v(xd3.bm)=0
+ v(xd4.qb)={vddd} v(xd4.sw)=0 v(xd4.mb)={vddd} v(xd4.ma)=0 v(xd4.bm)=0
.control
save v(ck) v(fb) i(vchain)
setplot const
* ---- two runs, N = 16 and 31 ----
let miss = 0
let fvco = 0
let vh = vhalf
foreach nn 16 31
  * program bits of N - 16
  let b = $nn - 16
  let v0 = (b - 2*floor(b/2))*const.vdl
  let b = floor(b/2)
  let v1 = (b - 2*floor(b/2))*const.vdl
  let b = floor(b/2)
  let v2 = (b - 2*floor(b/2))*const.vdl
  let b = floor(b/2)
  let v3 = (b - 2*floor(b/2))*const.vdl
  alter vp0 dc = $&v0
  alter vp1 dc = $&v1
  alter vp2 dc = $&v2
  alter vp3 dc = $&v3
  * six fb periods
  * Run 1 assumes a VCO of at least 1.1 GHz (the vco bench's slowest at vc = vdda is 1.13 GHz),
  * and a slower one shows as miscounts.
  if const.fvco > 0
    let tstop = 6.5*$nn/const.fvco + 3n
  else
    let tstop = 6.5*$nn/1.1e9 + 3n
  end
  tran 10p $&tstop 0 20p
  * ck rising edges as 0/1
  let ckd = v(ck) gt const.vh
  let ln = length(ckd)
  let rise = ckd[1,ln-1]*(1 - ckd[0,ln-2])
  let tr = time[1,ln-1]
  * count ck edges per period
  let nedge = 0
  let nper = 0
  let kk = 2
  while kk < 6
    let ta = -1
    let tb = -1
    let kk1 = kk + 1
    meas tran ta when v(fb)=$&const.vh rise=$&kk
    meas tran tb when v(fb)=$&const.vh rise=$&kk1
    if (ta > 0) & (tb > ta)
      let msk = (tr gt ta)*(tr le tb)
      let rm = rise*msk
      let cnt = mean(rm)*length(rm)
      let nedge = nedge + cnt
      let nper = nper + 1
      if abs(cnt - $nn) > 0.5
        let const.miss = const.miss + 1
      end
    else
      let const.miss = const.miss + 1
    end
    let kk = kk + 1
  end
  if nper eq 4
    let ratio = nedge/4
    echo "ratio_$nn = $&ratio"
  end
  * chain current over the four counted periods at N = 31, every cell in /3 (it was a third
  * run at N = 28, a ratio that the loop, not this bench, holds at the rail)
  if $nn eq 31
    let ta = -1
    let tb = -1
    meas tran ta when v(fb)=$&const.vh rise=2
    meas tran tb when v(fb)=$&const.vh rise=6
    let ich = 1
    if (ta > 0) & (tb > ta)
      meas tran ich avg i(vchain) from=$&ta to=$&tb
      if ich < 0
        let iua = -ich*1e6
        echo "i_chain_n31_ua = $&iua"
      end
    end
  end
  * VCO frequency, run 1
  if $nn eq 16
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ck)=$&const.vh rise=20
    meas tran t2 when v(ck)=$&const.vh rise=60
    if (t1 > 0) & (t2 > t1)
      let const.fvco = 40/(t2 - t1)
      let fmhz = const.fvco/1e6
      echo "f_vco_mhz = $&fmhz"
    end
  end
end
echo "miscounts = $&const.miss"
.endc
.end
