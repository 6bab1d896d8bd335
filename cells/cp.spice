* cp: 50 uA charge pump with a replica branch servoed to the control voltage (the design's technique).
*
* UP = DN over the whole control range, with no trim: the DN source and the replica NMOS mirror the
* same diode; the UP source and the replica PMOS share the gate vgp; the error amplifier (cell ea,
* inp = rep, inn = vc, out = vgp) forces rep = vc, so the replica PMOS carries the replica NMOS's
* current at the drain voltage of the main branch, and UP (2 x the replica PMOS) equals DN
* (2 x the replica NMOS) at the actual vc.
*
* Ports
*   up, upb, dn, dnb  from the PFD, full-swing CMOS at vddd; up = 1 pumps into vc (the UP PMOS switch
*                     takes upb), dn = 1 pumps out of vc
*   vc                control voltage, loop filter (lf) node
*   rep               replica node, to ea inp
*   vgp               UP / replica PMOS gate, from ea out
*   ibias             10 uA in from the SoC's bias, into the NMOS diode here (the pin is the diode's gate)
*   ib_ea             5 uA OUT of this pin (a PMOS mirror here, from vdda) into ea's NMOS bias diode
*   vdda, vss
*
* Branch currents at tt: UP = DN = 50 uA; replica 25 uA (half scale: same unit devices, half as many);
* bias 5 uA (PMOS bias diode) + 5 uA (ib_ea) + 4.5 uA (start-up detector). About 90 uA from vdda
* when locked (both switches off, UP current flowing through rep into DN). The 10 uA of ibias comes
* from the SoC, not from vdda. Budget 120 uA.
*
* Matching (review R14): every current source that sets UP/DN is built from repeated unit instances
* (no m=, each unit its own mismatch draw), about 200 um^2 or more per source:
*   NMOS unit nfet_01v8 w=8 l=5 (40 um^2), 5 uA at Vgs = 0.69 V, Vov about 0.15 V (sweep at tt):
*     DN 10 units = 400 um^2, replica N 5 units = 200 um^2, diode 2 units.
*   PMOS unit pfet_01v8_lvt w=12 l=3.5 (42 um^2), 5 uA at Vsg = 0.71 V, so vgp sits near 1.1 V at tt
*     (pfet_01v8 needs Vsg = 1.24 V: vgp would fall to about 0.3 V at ss_cold 1.62 V, below the EA's
*     output swing, review R15): UP 10 units = 420 um^2, replica P 5 units = 210 um^2.
*   l = 3.5 to 5 um keeps 1/gds high (>= 1 MOhm a branch) so an EA offset of a few mV moves the
*   currents by far less than 0.1 %.
*
* Switch stacks: every path from a source to vc or rep is two switches in series, of the same unit
* size, so the drop is the same on every path and a source's drain sits at the same voltage whether
* its current goes to vc or is steered away:
*   on path   : source -> switch (upb / dn) -> always-on dummy switch -> vc
*   steering  : source -> switch (up / dnb) -> always-on dummy switch -> rep
*   replica   : source -> always-on switch -> always-on switch -> rep
* Each source's current goes to vc while its own command is on and into rep otherwise: its drain
* always has a path and sits at vc (rep is held at vc by the EA, the one amplifier that the servo
* needs anyway). In the locked idle state both currents flow into rep and cancel there, so rep's
* balance is the replica's (2 + 1 P units against 2 + 1 N units) and vgp does not move. While one
* side is on alone (the phase-error window, a few ps at lock) rep takes the other's current for
* that time: a charge of I x window into the servo's 3.2 pF Miller node, a fraction of a mV.
*   PMOS switch unit pfet_01v8 w=2 l=0.15; main paths 2 units in parallel, replica 1.
*   NMOS switch unit nfet_01v8 w=1 l=0.15; main paths 2 units in parallel, replica 1.
*   Each switch is strong where its source has little headroom (PMOS at high vc, NMOS at low vc).
*
* Start-up floor (review R1): below vc of about 0.3 V the replica NMOS loses headroom, rep cannot
* follow vc, the EA raises vgp and the servo alone would shut UP off. A detector compares one PMOS
* unit on vgp (I_up / 10) with an NMOS of 0.9 unit (4.5 uA): when the servo's UP current falls below
* about 45 uA, node det falls and enables a fixed 50 uA floor source (mirrored from ibias, not from the
* servo) into vc, switched by upb like UP. Above that the floor's enable device (an NMOS next to vc,
* gate from an inverter on det) is off with its gate at 0 V; its gate does not move while locked, so
* it injects no charge. The detector is open loop (det does not act on vgp): no feedback loop.
.subckt cp up upb dn dnb vc rep vgp ibias ib_ea vdda vss

* ---- NMOS diode for ibias: 2 units (10 uA, 5 uA each) ----
xmnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- DN source: 10 units = 50 uA (x5 of ibias), 400 um^2 ----
xmnd1 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd2 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd3 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd4 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd5 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd6 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd7 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd8 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd9 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnd10 nd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- replica NMOS source: 5 units = 25 uA, 200 um^2 ----
xmnr1 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr2 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr3 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr4 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr5 nr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* ---- UP on path: pd -> switch (upb) -> dummy (gate vss, always on) -> vc; 2 unit switches each ----
xsuon1 pu1 upb pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuon2 pu1 upb pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudm1 vc vss pu1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudm2 vc vss pu1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- UP steering path, on whenever up = 0: pd -> switch (up) -> dummy (gate vss, always on) -> rep ----
* Each source steers on its own command alone, so its drain always has a path. (A first cut
* steered only when up = 0 and dn = 0: while one side was on alone, the other source's drain
* floated and stored the window's charge, which it took back from vc as it switched on; the
* pump's gain at lock fell to 20 uA-equivalent against 50, docs/design-notes.md.)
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

* ---- bias: 5 uA (one NMOS unit) into a PMOS diode; mirrors give ib_ea and the start-up floor ----
xmnbp vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS diode: lvt, l = 2 so Vsg is about 0.85 V and the NMOS unit keeps headroom at 1.62 V
xmpbd vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ib_ea: 1 x the diode = 5 uA out of this pin into ea's NMOS diode
xmpib ib_ea vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- start-up floor (R1) ----
* detector: one UP unit on vgp (I_up / 10) against 0.9 NMOS unit (4.5 uA): det falls when the
* servo's UP current drops below about 45 uA
xmdtp det vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmdtn det ibias vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=5 ad=2.088 as=2.088 pd=14.98 ps=14.98
* floor source: 10 x the bias diode = 50 uA; not matched to anything, so one device
xmfls nf1 vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* det sits only about 0.2 V below vdda while the servo works (the detector PMOS is then in triode,
* carrying the 4.5 uA), too little to hold a PMOS enable off (a pfet_01v8_lvt enable leaked 0.85 uA,
* 1.7 % of UP). An inverter squares det up (its pfet_01v8 is off at Vsg = 0.2 V, so no static current
* while locked) and drives an NMOS enable next to vc, with its gate at 0 V while locked.
xmivp detb det vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmivn detb det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor switch on upb: pfet_01v8_lvt w=4 l=0.35, a small drop at 1.62 V
xmfsw nf2 upb nf1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable next to vc: nfet_01v8 w=4 l=0.15; on only for vc below about 0.3 V, where Vgs >= 1.3 V
xmfen vc detb nf2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- servo compensation (review R11): Rz then Cc from rep to vgp, across the second stage ----
* The servo is a two-stage loop: ea (rep -> vgp), then the replica PMOS (vgp -> rep, inverting).
* Miller Cc splits the poles of vgp (about 4 pF of UP and replica gates) and rep (about 1 MOhm);
* Rz about 1/gm of the second stage (replica 25 uA, gm about 0.2 mS) cancels the right-half-plane
* zero. Both here, across the stage they split: the ea bench breaks the loop at ea's output, and
* with Cc on this side every loop through vgp passes the break.
* Rz: res_high_po w=1 l=15, about 5.1 kOhm
xrz rep nz vss sky130_fd_pr__res_high_po w=1 l=15
* Cc: cap_mim_m3_1 40 x 40 um, 3.2 pF; top plate on nz, bottom plate on vgp, where 4 pF of gates
* swamp its parasitic
xcc nz vgp sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* estimated wire load: vgp runs from the EA over the PMOS array, about 200 um of metal 2
cw_vgp vgp vss 20f
* estimated wire load: rep, pump core to EA input, about 100 um
cw_rep rep vss 10f
* estimated wire load: source drain nodes inside the array
cw_pd pd vss 5f
cw_nd nd vss 5f
.ends cp
