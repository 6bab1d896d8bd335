* pfd: tri-state NAND phase-frequency detector with a reset-delay chain

.subckt pfd ref fb up upb dn dnb vddd vss
* matched input stages
* The first stage is wide and lightly loaded with its threshold below mid-supply, so ref's
* 200 ps edge and fb's 60 ps edge reach refi and fbi with nearly the same delay.
xinr1 ref r1i vddd vss pfd_inv wn=3 wp=4
xinr2 r1i r2i vddd vss pfd_inv wn=0.65 wp=1.6
xinr3 r2i refi vddd vss pfd_inv wn=1 wp=2.5
xinf1 fb f1i vddd vss pfd_inv wn=3 wp=4
xinf2 f1i f2i vddd vss pfd_inv wn=0.65 wp=1.6
xinf3 f2i fbi vddd vss pfd_inv wn=1 wp=2.5
* input gates and latches
* Only n1, n4, n8 and n9 pass a pulse edge, so only they are sized up for UP/DN matching.
xn1 refi ub a vddd vss pfd_nand2 wn=1 wpa=2 wpb=1
xn2 a c b vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn3 b rd c vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn4 fbi db d vddd vss pfd_nand2 wn=1 wpa=2 wpb=1
xn5 d f e vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn6 e rd f vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
* reset NAND4, light load
xn7 a b d e rs vddd vss pfd_nand4
* output NANDs
xn8 a b rd ub vddd vss pfd_nand3 wn=3 wpc=2
xn9 d e rd db vddd vss pfd_nand3 wn=3 wpc=2
* reset delay, 25 ps each
xd1 rs r1 vddd vss pfd_invl
xd2 r1 r2 vddd vss pfd_invl
xd3 r2 r3 vddd vss pfd_invl
* last stage drives n8/n9 PMOS
xd4 r3 rd vddd vss pfd_inv wn=1.3 wp=2.6
* up: three inversions
xou1 ub u1 vddd vss pfd_inv wn=1 wp=2
xou2 u1 u2 vddd vss pfd_inv wn=1 wp=2
xoup u2 up vddd vss pfd_inv wn=4 wp=8
* upb: pass gate, two inversions
* The always-on pass gate stands in for the first inverter, so up and upb switch together.
* upb drives the 16 fF of the UP and floor switches, and its pull-up sets the offset's centre.
xtu ub u3 vddd vss pfd_tg
xou4 u3 u4 vddd vss pfd_inv wn=1 wp=2
xoupb u4 upb vddd vss pfd_inv wn=7 wp=22
* dn: three inversions
xod1 db d1 vddd vss pfd_inv wn=1 wp=2
xod2 d1 d2 vddd vss pfd_inv wn=1 wp=2
xodn d2 dn vddd vss pfd_inv wn=4 wp=8
* dnb: pass gate, two inversions
xtd db d3 vddd vss pfd_tg
xod4 d3 d4 vddd vss pfd_inv wn=1 wp=2
xodnb d4 dnb vddd vss pfd_inv wn=4 wp=12
* core node wire loads
cwa a vss 2f
cwb b vss 2f
cwd d vss 2f
cwe e vss 2f
cwrd rd vss 3f
* output wire to pump
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f
* dummy switch gates
* up carries dn's pump load and dn carries up's, so the two drivers match at every corner.
xdmu1 vss up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmu2 vss up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmd1 vddd dn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmd2 vddd dn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd

* inverter, sizes per instance
.subckt pfd_inv a y vdd vss wn=0.65 wp=1.3
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

* reset-delay inverter, minimum size
.subckt pfd_invl a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pfd_invl

* always-on transmission gate
.subckt pfd_tg a y vdd vss wn=0.65 wp=1.3
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_tg

* NAND2, sizes per instance
.subckt pfd_nand2 a b y vdd vss wn=1 wpa=1 wpb=1
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends pfd_nand2

* NAND3, wpc on reset
.subckt pfd_nand3 a b c y vdd vss wn=1.5 wpc=1
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
.ends pfd_nand3

* NAND4, reset
.subckt pfd_nand4 a b c d y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends pfd_nand4
