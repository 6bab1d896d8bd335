* ea: folded-cascode error amplifier with complementary inputs
.subckt ea inp inn out ib vdda vss

* ---- bias ----
* NMOS diode, 5 uA
xmnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS tail
xmnt tn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* into the PMOS diode
xmnp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode
xmpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS tail
xmpt tp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode bias vcn
* weak diode puts vcn about 0.3 V above Vt
xmpcn vcn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias vcp
xmncp vcp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- inn low-pass, about 0.5 MHz ----
* With UP on, vgp reaches inn through the UP source and the filter. The low-pass keeps that
* positive path well below the replica path near the crossover.
* Rf about 100 kOhm
xrf inn innf vss sky130_fd_pr__res_high_po w=0.5 l=153
* Cf 3.2 pF
xcf innf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ---- input pairs ----
* lvt so the pairs overlap at ss_cold
* NMOS pair
xmn1 fa inp tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 fb innf tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS pair
xmp1 ga inp tp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 gb innf tp vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- folded cascode ----
* top sources, 2 x the NMOS tail
xmt1 fa vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt2 fb vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* top cascodes
xmtc1 xa vcp fa vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtc2 out vcp fb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide-swing bottom mirror
xmb1 ga xa vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 gb xa vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbc1 xa vcn ga vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbc2 out vcn gb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ea
