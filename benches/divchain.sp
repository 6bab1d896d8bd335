* divchain bench: the divider chain's top speed with a VCO-shaped clock and the chain's own mo/mi loop
.include ../cells/div23t.spice
.include ../cells/div23s.spice
* levels and sweep settings for .control
.csparam vdl = {vddd}
.csparam vsup = {vdd}
* supplies, buffers on vdda as in the VCO, chain on its own
vsup vdda 0 {vdd}
vchain vdd_div 0 {vddd}
vpfd vdd_pfd 0 {vddd}
* ring node: trapezoid with a third of the period in each edge, as the starved ring's nodes
vring r1 0 pulse(0 {vdd} 0.1n 0.333n 0.333n 0.167n 1n)
* the VCO's ck buffers (cells/vco.spice xb1*1, xb2*1) with the other two nodes' loads
xb1p b1 r1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n b1 r1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p ck b1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n ck b1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ck wire, about 50 um, as cwck in cells/hogback.spice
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
* fb wire, about 150 um, into the PFD's input stage (about 10 fF)
cwfb fb 0 15f
cpfd fb 0 10f
* defined start
.ic v(xd1.qb)={vddd} v(xd1.sw)=0 v(xd1.mb)={vddd}
+ v(xd2.qb)={vddd} v(xd2.sw)=0 v(xd2.mb)={vddd} v(xd2.ma)=0 v(xd2.bm)=0
+ v(xd3.qb)={vddd} v(xd3.sw)=0 v(xd3.mb)={vddd} v(xd3.ma)=0 v(xd3.bm)=0
+ v(xd4.qb)={vddd} v(xd4.sw)=0 v(xd4.mb)={vddd} v(xd4.ma)=0 v(xd4.bm)=0
.control
set num_threads=1
save v(ck) v(fb)
setplot const
let vh = vdl/2
let flim = vector(2)
* ---- N = 16 and 31: the highest frequency without a miscount ----
let in = 0
foreach nn 16 31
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
  let f = 0.8e9
  let fp = 0
  let ff = 0
  let step = 0
  let fine = 0
  * at most 30 runs: up by 15% to the first miscount, then from the last pass up by 2.5% to the next
  while (fine < 2) & (step < 30)
    let per = 1/f
    let tr = per/3
    let pw = per/6
    alter @vring[pulse] = [ 0 $&const.vsup 0.1n $&tr $&tr $&pw $&per ]
    * six and a half fb periods and 2 ns
    let tstop = 6.5*$nn*per + 2n
    let tmax = per/40
    tran 2p $&tstop 0 $&tmax
    let ckd = v(ck) gt const.vh
    let ln = length(ckd)
    let rise = ckd[1,ln-1]*(1 - ckd[0,ln-2])
    let tt = time[1,ln-1]
    * fb's rising edges counted first, so that no meas is asked for an edge that is not there
    let fbd = v(fb) gt const.vh
    let fbr = fbd[1,ln-1]*(1 - fbd[0,ln-2])
    let nfb = mean(fbr)*length(fbr)
    * ck edges in the 2nd to 5th fb periods
    let fail = 0
    if nfb < 5.5
      let fail = 1
    else
      let kk = 2
      while kk < 6
        let ta = -1
        let tb = -1
        let kk1 = kk + 1
        meas tran ta when v(fb)=$&const.vh rise=$&kk
        meas tran tb when v(fb)=$&const.vh rise=$&kk1
        let msk = (tt gt ta)*(tt le tb)
        let rm = rise*msk
        let cnt = mean(rm)*length(rm)
        if abs(cnt - $nn) > 0.5
          let fail = 1
        end
        let kk = kk + 1
      end
    end
    let fmhz = f/1e6
    if fail eq 0
      let fp = f
      echo "n$nn $&fmhz MHz: pass"
      if fine eq 0
        let f = f*1.15
      else
        let f = f*1.025
      end
    else
      echo "n$nn $&fmhz MHz: miscount"
      let fine = fine + 1
      let f = fp*1.025
      if fp eq 0
        let fine = 2
      end
    end
    let step = step + 1
  end
  let const.flim[const.in] = fp
  let const.in = const.in + 1
end
let f16 = const.flim[0]/1e6
let f31 = const.flim[1]/1e6
let fl = f16
if f31 < f16
  let fl = f31
end
echo "flim16_mhz = $&f16"
echo "flim31_mhz = $&f31"
echo "flim_mhz = $&fl"
.endc
.end
