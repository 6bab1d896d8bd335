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
* its threshold; its threshold sits a little below mid-supply (wp = 4, not 3 x wn), which at tt
* cancels most of the rest: UP/DN skew 7.5 ps at tt with the pins' 50% points aligned.
* Stages two and three see identical edges and give both core inputs the same ~40 ps edge.
xinr1 ref r1i vddd vss pfd_inv wn=3 wp=4
xinr2 r1i r2i vddd vss pfd_inv wn=0.65 wp=1.6
xinr3 r2i refi vddd vss pfd_inv wn=1 wp=2.5
xinf1 fb f1i vddd vss pfd_inv wn=3 wp=4
xinf2 f1i f2i vddd vss pfd_inv wn=0.65 wp=1.6
xinf3 f2i fbi vddd vss pfd_inv wn=1 wp=2.5
* core: reference side (n1 input gate, n2/n3 latch), feedback side (n4, n5/n6), reset (n7), outputs (n8, n9)
xn1 refi ub a vddd vss pfd_nand2
xn2 a c b vddd vss pfd_nand2
xn3 b rd c vddd vss pfd_nand2
xn4 fbi db d vddd vss pfd_nand2
xn5 d f e vddd vss pfd_nand2
xn6 e rd f vddd vss pfd_nand2
xn7 a b d e rs vddd vss pfd_nand4
xn8 a b rd ub vddd vss pfd_nand3
xn9 d e rd db vddd vss pfd_nand3
* reset delay: four minimum inverters, ~25 ps each at tt; with the core's own gate delays the
* pulse (UP and DN both on) is ~290 ps at tt. With L = 0.3 um here it was 570 ps (too long for
* ss, R12; docs/design-notes.md).
xd1 rs r1 vddd vss pfd_invl
xd2 r1 r2 vddd vss pfd_invl
xd3 r2 r3 vddd vss pfd_invl
xd4 r3 rd vddd vss pfd_invl
* outputs. ub low = pump up. up = not ub; upb = ub. Two stages each (R12 skew):
*   up : ub -> inverter -> u1 -> inverter -> u2 -> driver inverter -> up     (three inversions)
*   upb: ub -> pass gate -> u3 -> inverter -> u4 -> driver inverter -> upb   (two inversions + pass gate)
* the always-on pass gate stands in for the first inverter's delay. The drivers are 2/4 um: the
* pump loads its four inputs unequally (upb carries the UP and floor switches, about 16 fF; up, dn
* and dnb about 5 fF each), and with 1/2 um drivers that alone put 11 ps between up and dn at
* ss_cold (docs/design-notes.md)
xou1 ub u1 vddd vss pfd_inv wn=0.65 wp=1.3
xou2 u1 u2 vddd vss pfd_inv wn=0.65 wp=1.3
xoup u2 up vddd vss pfd_inv wn=2 wp=4
xtu ub u3 vddd vss pfd_tg
xou4 u3 u4 vddd vss pfd_inv wn=0.65 wp=1.3
xoupb u4 upb vddd vss pfd_inv wn=2 wp=4
xod1 db d1 vddd vss pfd_inv wn=0.65 wp=1.3
xod2 d1 d2 vddd vss pfd_inv wn=0.65 wp=1.3
xodn d2 dn vddd vss pfd_inv wn=2 wp=4
xtd db d3 vddd vss pfd_tg
xod4 d3 d4 vddd vss pfd_inv wn=0.65 wp=1.3
xodnb d4 dnb vddd vss pfd_inv wn=2 wp=4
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
.subckt pfd_tg a y vdd vss
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends pfd_tg

* NAND2: series NMOS at 1 um (twice the inverter's 0.65 less a little), parallel PMOS at 1 um
.subckt pfd_nand2 a b y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2

* NAND3: three series NMOS at 1.5 um
.subckt pfd_nand3 a b c y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn3 n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand3

* NAND4 (reset): four series NMOS at 2 um
.subckt pfd_nand4 a b c d y vdd vss
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 n1 b n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 n2 c n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 n3 d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand4
