* pfd: tri-state NAND phase-frequency detector with a reset-delay chain.
*
* ref, fb : 32 MHz reference and the divider's mo1 pulse, vddd levels.
* up, upb : pump-up command and its complement (up = 1: current into vc).
* dn, dnb : pump-down command and its complement.
*
* Identical inverting input stages on ref and fb (refi, fbi) give the core equal edge rates
* whatever the two sources' edges are (review R2). The classic 9-NAND core acts on falling
* edges of its inputs, so with the inverting stages the detector acts on rising edges of ref
* and fb (review R7). Core outputs ub, db are active low.
* Reset pulse (UP and DN both on) is set by four inverters after the 4-input reset NAND:
* >= 150 ps at ff_cold and <= 500 ps at ss (R2, R12); it is printed by benches/pfd.sp.
* Complementary outputs: each of up/upb (and dn/dnb) leaves the core through two stages of
* equal delay, one an inverter pair, one a pass gate and an inverter, so that a pump switch
* and its complement move together (skew <= 10 ps, R12).
*
* Junction areas: one finger each, diffusion 0.29 um long: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
* Sizes from build/tables/inverter_delay.csv (tt): a 0.65/1.3 inverter gives 25 ps into 2 fF
* and 60 ps into 10 fF, about what the core's nodes carry.

.subckt pfd ref fb up upb dn dnb vddd vss
* input stages: three inverters, the same on both inputs (R2). ref arrives through 50 Ohm with
* 200 ps edges, fb from the divider with ~60 ps edges. A single 1/2 um inverter turned that edge
* difference into 14 ps between refi and fbi (docs/design-notes.md). The first stage is wide and
* lightly loaded (3 um NMOS into a 0.65/1.6 stage), so it switches close to where its input crosses
* its threshold; its threshold sits a little below mid-supply (wp = 4, not 3 x wn), which
* cancels most of the rest at tt; at ss the two still leave refi 10 ps behind fbi.
* Stages two and three see identical edges and give both core inputs the same ~40 ps edge.
xinr1 ref r1i vddd vss pfd_inv wn=3 wp=4
xinr2 r1i r2i vddd vss pfd_inv wn=0.65 wp=1.6
xinr3 r2i refi vddd vss pfd_inv wn=1 wp=2.5
xinf1 fb f1i vddd vss pfd_inv wn=3 wp=4
xinf2 f1i f2i vddd vss pfd_inv wn=0.65 wp=1.6
xinf3 f2i fbi vddd vss pfd_inv wn=1 wp=2.5
* core: reference side (n1 input gate, n2/n3 latch), feedback side (n4, n5/n6), reset (n7), outputs (n8, n9)
* Sized for matching where an edge that sets a pulse passes, small where none does. Start edge:
* refi -> n1's PMOS on refi (2 um) -> a -> n8's NMOS stack (3 um) -> ub. End edge: rd -> n8's
* PMOS on rd (2 um) -> ub. Under mismatch (30 samples, tt) the n8/n9 stacks and the output stages
* were most of the 6.6 ps sigma of the UP/DN skew at 1.5 um and 0.65 um; now 3.4 ps.
* The latches (n2/n3, n5/n6) carry no pulse edge: minimum size, which also pays for the rest in
* current. The reset NAND4 at 1.5/0.65 um loads a, b, d, e less.
xn1 refi ub a vddd vss pfd_nand2 wn=1 wpa=2 wpb=1
xn2 a c b vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn3 b rd c vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn4 fbi db d vddd vss pfd_nand2 wn=1 wpa=2 wpb=1
xn5 d f e vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn6 e rd f vddd vss pfd_nand2 wn=0.65 wpa=0.65 wpb=0.65
xn7 a b d e rs vddd vss pfd_nand4
xn8 a b rd ub vddd vss pfd_nand3 wn=3 wpc=2
xn9 d e rd db vddd vss pfd_nand3 wn=3 wpc=2
* reset delay: four inverters, ~25 ps each at tt; with the core's own gate delays the pulse
* (UP and DN both on) is ~285 ps at tt. With L = 0.3 um here it was 570 ps (too long for ss, R12).
* The last one is 1.3/2.6 um: rd drives the wider n8/n9 PMOS; with a minimum one the pulse was
* 330 ps at tt and 463 ps at ss_cold (docs/design-notes.md).
xd1 rs r1 vddd vss pfd_invl
xd2 r1 r2 vddd vss pfd_invl
xd3 r2 r3 vddd vss pfd_invl
xd4 r3 rd vddd vss pfd_inv wn=1.3 wp=2.6
* outputs. ub low = pump up. up = not ub; upb = ub. Two stages each (R12 skew):
*   up : ub -> inverter -> u1 -> inverter -> u2 -> driver inverter -> up     (three inversions)
*   upb: ub -> pass gate -> u3 -> inverter -> u4 -> driver inverter -> upb   (two inversions + pass gate)
* the always-on pass gate stands in for the first inverter's delay. ub and db must see the same
* load (the pass gates stay minimum: a 1.3/2.6 one on ub alone put 8 ps between ub and db).
* The pump loads its four inputs unequally: upb carries the UP and floor switches (about 16 fF),
* up two 2 um PMOS switches, dn and dnb two 1 um NMOS switches. Dummy gates below give up and dn
* the same devices (both pump types on each), so their drivers match at every corner.
* Drivers 4/8 um on up and dn, 7/22 on upb, 4/12 on dnb: steep edges make the switches' timing
* depend less on their thresholds, which move with temperature; upb's pull-up and dnb's set the
* offset's centre. The spo bench's corner spread fell from 65 to 26 ps (docs/design-notes.md).
xou1 ub u1 vddd vss pfd_inv wn=1 wp=2
xou2 u1 u2 vddd vss pfd_inv wn=1 wp=2
xoup u2 up vddd vss pfd_inv wn=4 wp=8
xtu ub u3 vddd vss pfd_tg
xou4 u3 u4 vddd vss pfd_inv wn=1 wp=2
xoupb u4 upb vddd vss pfd_inv wn=7 wp=22
xod1 db d1 vddd vss pfd_inv wn=1 wp=2
xod2 d1 d2 vddd vss pfd_inv wn=1 wp=2
xodn d2 dn vddd vss pfd_inv wn=4 wp=8
xtd db d3 vddd vss pfd_tg
xod4 d3 d4 vddd vss pfd_inv wn=1 wp=2
xodnb d4 dnb vddd vss pfd_inv wn=4 wp=12
* estimated wire loads: about 20 um of metal 1 on each core node (0.1 fF/um with fringe)
cwa a vss 2f
cwb b vss 2f
cwd d vss 2f
cwe e vss 2f
cwrd rd vss 3f
* estimated wire loads: the four outputs run ~50 um to the pump's switches
cwup up vss 5f
cwupb upb vss 5f
cwdn dn vss 5f
cwdnb dnb vss 5f
* dummy gates: up carries dn's pump load, dn carries up's (4/8 um drivers alike on both)
xdmu1 vss up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmu2 vss up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmd1 vddd dn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdmd2 vddd dn vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd

* inverter, L = 0.15 um; wp = 2 wn balances rise and fall
.subckt pfd_inv a y vdd vss wn=0.65 wp=1.3
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

* reset-delay inverter: minimum 0.65/1.3 um, its own cell so that the chain can be retuned alone
.subckt pfd_invl a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pfd_invl

* always-on transmission gate: matches an inverter's delay in the complementary output path
.subckt pfd_tg a y vdd vss wn=0.65 wp=1.3
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_tg

* NAND2: series NMOS, parallel PMOS (a, b), sizes per instance
.subckt pfd_nand2 a b y vdd vss wn=1 wpa=1 wpb=1
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)}
.ends pfd_nand2

* NAND3: three series NMOS; the PMOS on c (rd) ends the pulse, sized per instance
.subckt pfd_nand3 a b c y vdd vss wn=1.5 wpc=1
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
.ends pfd_nand3

* NAND4 (reset): four series NMOS at 1.5 um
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
