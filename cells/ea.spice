* ea: error amplifier of the pump's servo. Single-stage folded cascode with complementary inputs.
*
* Ports: inp = rep (replica node), inn = vc, out = vgp, ib = bias current IN (5 uA, sourced by a PMOS
* mirror in cp from vdda into the NMOS diode here), vdda, vss.
* Sense: inp up -> out up (rep up -> vgp up -> less UP and replica current: negative feedback).
*
* Loop (review R11): the servo has two high-impedance nodes, out (vgp: EA output, about 4 pF of UP
* and replica gates) and inp (rep: replica drains, about 1 MOhm). It is compensated as a two-stage
* amplifier: this stage, then the replica PMOS (gate vgp, drain rep) as the second stage, with a
* Miller capacitor Cc and a nulling resistor Rz from rep to vgp. Cc and Rz sit in cp, across the
* stage they split (the replica PMOS), not here: rep is this stage's own input, and a capacitor from
* this cell's output back to its non-inverting input would close a positive local loop around it.
* inn (vc) is low-passed at about 0.5 MHz (Rf, Cf) before the pairs, so that with UP on the path
* vgp -> UP source -> loop filter -> inn stays well below the replica path near the crossover
* (ea bench at tt: worst PM 67.9 deg with UP on, 92 deg with UP off; with UP on and no Rf, Cf
* it was -22 to 39 deg).
*
* Inputs (review R15): NMOS pair nfet_01v8_lvt and PMOS pair pfet_01v8_lvt, so that the two pairs
* overlap over 0 to vdda at ss_cold (pfet_01v8's |Vt| of about 1 V would leave a dead band there).
* The offset of this amplifier moves rep against vc by a few mV; through the replica's output
* resistance (>= 1 MOhm at 25 uA) that is far below 0.1 % of the pump current, so the pairs are sized
* for headroom and gm, not for offset.
*
* Currents at tt (from vdda): top sources 2 x 10 uA, PMOS tail 5 uA, three bias branches of 5 uA:
* 40 uA (budget 60 uA). The 5 uA of ib comes from cp's supply.
.subckt ea inp inn out ib vdda vss

* ---- bias: ib (5 uA) into an NMOS diode; everything else mirrors it ----
* nfet_01v8 w=4 l=2: 1.25 uA/um, gm/ID about 12 (build/tables/nfet_01v8_L2.0.csv), Vgs about 0.72 V
xmnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS tail of the NMOS pair: 5 uA
xmnt tn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA into the PMOS bias diode
xmnp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS bias diode: pfet_01v8_lvt w=4 l=2, gm/ID about 7, Vsg about 0.8 V
xmpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS tail of the PMOS pair: 5 uA
xmpt tp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode bias vcn: 5 uA into a weak NMOS diode (w/l 16 x below the cascodes' current density),
* so vcn = Vt + about 0.3 V and the bottom mirror keeps about 0.15 V across it
xmpcn vcn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias vcp: 5 uA out of a weak PMOS diode, the same idea for the top
xmncp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- inn low-pass (Rf, Cf), about 0.5 MHz ----
* With UP on, vgp also reaches the EA through the UP source and the loop filter: vgp up -> less UP
* current -> vc down -> out up, a positive path of gain gm_up * |Z_lf| (0.4 mS x 8.6 kOhm = 3.4 above
* the filter's zero) against the replica path gm_rep / (w Cc) (2.5 at a 4 MHz crossover). Low-passing
* inn takes the positive path down by 10 near the crossover and keeps the replica path >= 7 x it above
* 100 kHz (the ea bench, UP on). No DC current flows in Rf, so it adds no offset.
* Rf: res_high_po w=0.5 l=153, about 100 kOhm
xrf inn innf vss sky130_fd_pr__res_high_po w=0.5 l=153
* Cf: cap_mim_m3_1 40 x 40 um, 3.2 pF, top plate on innf, bottom plate on vss
xcf innf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ---- input pairs: 2.5 uA a device, w/l = 10, moderate inversion (gm/ID about 20) ----
* NMOS pair (works for a common mode above about 0.6 V)
xmn1 fa inp tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 fb innf tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS pair (works for a common mode below about 1.1 V)
xmp1 ga inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 gb innf tp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- folded cascode ----
* top sources: 10 uA each (2 x the tail of the NMOS pair, so no branch starves)
xmt1 fa vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 fb vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* top cascodes
xmtc1 xa vcp fa vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc2 out vcp fb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom: wide-swing cascode mirror, input on the left (xa); the PMOS pair folds into ga, gb
xmb1 ga xa vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 gb xa vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbc1 xa vcn ga vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc2 out vcn gb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ea
