* cp: 50 uA charge pump, UP servoed to DN through a replica branch held at vc
*
* The DN source and the replica NMOS mirror one diode; the UP source and the replica PMOS share
* vgp; ea (inp = rep, inn = vc, out = vgp) forces rep = vc, so UP = DN at whatever vc the loop
* settles to. ibias is the pin of the 10 uA diode; ib_ea sources 5 uA into ea's bias diode.
*
* Matching (R14, V9): every source is repeated unit instances, each its own mismatch draw (no m=).
* The NMOS units run at a larger overdrive (w/l = 0.4) and twice the count of the first cut, which
* puts the added area on the NMOS half: PMOS area loads vgp and the servo's second pole (W3).
*
* Each source always has a path: to vc while its own command is on, into rep otherwise, through
* two unit switches either way, so its drain sits at the same voltage in both states. The first
* cut steered only while both commands were off, and the pump's gain at lock fell to 20 uA.
*
* Supply at tt, locked: about 95 uA (budget 120).
.subckt cp up upb dn dnb vc rep vgp ibias ib_ea vdda vss

* ---- NMOS diode for ibias: 4 units, 2.5 uA each ----
xmnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- DN source: 20 units = 50 uA (x5 of ibias), 800 um^2 ----
xmnd1 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd3 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd4 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd5 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd6 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd7 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd8 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd9 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd10 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd11 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd12 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd13 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd14 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd15 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd16 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd17 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd18 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd19 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd20 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- replica NMOS source: 10 units = 25 uA, 400 um^2 ----
xmnr1 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr2 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr3 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr4 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr5 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr6 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr7 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr8 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr9 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnr10 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- UP source: 10 units of pfet_01v8_lvt on vgp = 50 uA, 420 um^2 ----
xmpu1 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu2 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu3 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu4 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu5 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu6 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu7 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu8 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu9 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpu10 pd vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- replica PMOS source: 5 units on vgp = 25 uA, 210 um^2 (the servo's second stage) ----
xmpr1 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr2 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr3 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr4 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr5 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- UP on path: pd -> switch (upb) -> dummy (gate vss, always on) -> vc ----
xsuon1 pu1 upb pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuon2 pu1 upb pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudm1 vc vss pu1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudm2 vc vss pu1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- UP steering path: pd -> switch (up) -> dummy -> rep ----
xsust1 pu2 up pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsust2 pu2 up pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsusd1 rep vss pu2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsusd2 rep vss pu2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- replica P: pr -> two always-on unit switches -> rep ----
xsrp1 pr1 vss pr vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp2 rep vss pr1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- DN on path: nd -> switch (dn) -> dummy (gate vdda, always on) -> vc ----
xsdon1 nd1 dn nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdon2 nd1 dn nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsddm1 vc vdda nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsddm2 vc vdda nd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- DN steering path, on whenever dn = 0: nd -> switch (dnb) -> dummy (gate vdda, always on) -> rep ----
xsdst1 nd2 dnb nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdst2 nd2 dnb nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdsu1 rep vdda nd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdsu2 rep vdda nd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- replica N: nr -> two always-on unit switches -> rep ----
xsrn1 nr1 vdda nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn2 rep vdda nr1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bias: 5 uA (two NMOS units) into a PMOS diode; mirrors give ib_ea and the start-up floor ----
xmnbp1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnbp2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode: lvt, l = 2 so Vsg is about 0.85 V and the NMOS unit keeps headroom at 1.62 V
xmpbd vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ib_ea: 1 x the diode = 5 uA out of this pin into ea's NMOS diode
xmpib ib_ea vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- start-up floor (R1), enabled while vc is below vref ----
* vref: 5 uA into 70 kOhm, 0.33 V (ff_cold) to 0.43 V (ss_hot): above the servo's dropout and
* below 0.5 V, where cp_match_mismatch starts, at 3 sigma; l = 123 put ss_hot at 0.49 V and the
* floor on at 0.5 V in one sample of 30
xmpref vref vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref vref vss vss sky130_fd_pr__res_high_po w=0.5 l=108
* comparator: lvt PMOS pair (works at a common mode near 0 V), 5 uA tail
xmctl cs vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 c1 vc cs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 vss vref cs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage: the vc side's current (0 to 5 uA) against 2.5 uA, so lk swings rail to rail
xmcd c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm lk c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp lk vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en = not lk: high while vc < vref; at lock lk sits at vdda and en at 0 V
xmivp en lk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmivn en lk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor source: 10 x the bias diode = 50 uA; not matched to anything, so one device
xmfls nf1 vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* floor switch on upb, then the enable next to vc (gate en at 0 V while locked, so it injects nothing)
xmfsw nf2 upb nf1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfen vc en nf2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- servo compensation (review R11): Rz then Cc from rep to vgp, across the second stage ----
* Miller Cc splits the poles of vgp (about 4 pF of gates) and rep (about 1 MOhm); Rz near 1/gm of
* the replica PMOS cancels the right-half-plane zero. Cc inside ea, back to its own input, closed
* a positive local loop (docs/design-notes.md).
* Rz: res_high_po w=1 l=15, about 5.1 kOhm
xrz rep nz vss sky130_fd_pr__res_high_po w=1 l=15
* Cc: cap_mim_m3_1 40 x 40 um, 3.2 pF; top plate on nz, bottom plate on vgp, where 4 pF of gates
* swamp its parasitic
xcc nz vgp sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends cp
