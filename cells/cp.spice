* cp: charge pump with UP servoed to DN through a replica held at vc
.subckt cp up upb dn dnb vc rep vgp ibias ib_ea vdda vss

* ---- ibias diode ----
xmnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- DN source, 50 uA ----
* Every source is repeated unit devices, never m=, so each unit draws its own mismatch.
* The matching area goes on the NMOS side because PMOS gate area loads vgp.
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

* ---- replica NMOS, 25 uA ----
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

* ---- UP source, 50 uA ----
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

* ---- replica PMOS, 25 uA ----
xmpr1 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr2 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr3 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr4 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpr5 pr vgp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=3.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- UP switches ----
* Each source flows into rep while its switch is off, which holds its drain at one voltage.
* on path to vc
xsuon1 pu1 upb pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsuon2 pu1 upb pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudm1 vc vss pu1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsudm2 vc vss pu1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering path to rep
xsust1 pu2 up pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsust2 pu2 up pd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsusd1 rep vss pu2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsusd2 rep vss pu2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica path, always on
xsrp1 pr1 vss pr vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp2 rep vss pr1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- DN switches ----
* Every NMOS of the DN and replica paths is 2/0.5 um, not 1/0.15: the always-on devices hold nd
* near vdda - Vt and the switches set it as the current moves between vc and rep, so their
* thresholds' mismatch becomes charge on nd. At 1/0.15 the kit draws about 25 mV of threshold
* sigma for each (its short-channel factors), which carried 24 of the 26 ps of offset sigma at
* ss_cold; at 2/0.5 it is about 5 mV (docs/design-notes.md, Contribution table at ss_cold).
* on path to vc
xsdon1 nd1 dn nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdon2 nd1 dn nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsddm1 vc vdda nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsddm2 vc vdda nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* steering path to rep
xsdst1 nd2 dnb nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdst2 nd2 dnb nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdsu1 rep vdda nd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdsu2 rep vdda nd2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica path, always on
xsrn1 nr1 vdda nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn2 rep vdda nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- bias, 5 uA ----
xmnbp1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnbp2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode, l = 2 for NMOS headroom at 1.62 V
xmpbd vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ib_ea, 5 uA
xmpib ib_ea vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- start-up floor ----
* vref between the servo's dropout and 0.5 V
xmpref vref vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref vref vss vss sky130_fd_pr__res_high_po w=0.5 l=108
* comparator, lvt PMOS pair near 0 V
xmctl cs vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 c1 vc cs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 vss vref cs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage
xmcd c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcm lk c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp lk vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable, high while vc < vref
xmivp en lk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmivn en lk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor source, 50 uA
xmfls nf1 vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* floor switch, gated by fg: upb through xmgpa while the floor is enabled, held at vdda by xmgpu
* once it is off, so that no edge reaches nf1 and nf2 at lock. Gated on upb itself, its turn-off
* edges pumped the floating nf2 to 0.11 V above vdda at ss_cold (review T4) and, through nf1 and
* xmfls's gate, put 30 mV of ripple on vbpc, the bias of ea and the comparator.
xmfsw nf2 fg nf1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS pass, on while lk is low: fg falls only to about a threshold above 0, which still turns
* the lvt floor switch on; a CMOS gate on up instead (a NAND with en) took up's wire to the rows
* below and made 25 fF more on up, and the PFD's UP/DN skew went from 3 to 30 ps at ss_cold.
xmgpa fg lk upb vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fg pull-up while the floor is off
xmgpu fg en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upb's load as before: xmfsw's gate moved to fg, so a copy of it with its channel on vdda keeps
* the PFD's upb edge where it was
xmfdm vdda upb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable switch, off at lock
xmfen vc en nf2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nf2 keeper, on while the enable is off: nf2 at vdda, not left to leakage between two off switches
xmfk nf2 en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- servo compensation ----
* Cc sits here, across the replica PMOS, because inside ea it would close a positive loop.
* Past the zero the loop gain is flat at gm_ea (Rz - 1/gm2) up to the poles above 20 MHz, where
* gm2 is the gm driving rep: the replica's 0.19 to 0.21 mS with UP on, three times that with UP
* off (three sources drive rep). That flat level sets the gain margin with UP off: at l = 20 it
* was 9.7 dB (tt, extracted). Rz is now about 1/gm of the replica (5.6 kOhm at tt, 4.7 at
* ff_cold, 6.1 to 6.5 at ss), which keeps the UP-off flat gain low (11.9 dB margin) and leaves
* the UP-on zero far out. The phase margin with UP on, where the 15 UP and replica gates on vgp
* (about 3.5 pF by hand) put a pole at gm2/C(vgp) near 9 MHz, comes from Cc instead: 3.2 to
* 4.05 pF took the crossover from 4.4 to 3.5 MHz at ff_cold and the margin to 68 deg there,
* extracted. Cc 40 x 40 with l = 18 gave 10.7 dB and 64.8 deg (design notes, Servo gain margin).
xrz rep nz vss sky130_fd_pr__res_high_po w=1 l=16
* Cc 4.05 pF, bottom plate on vgp
xcc nz vgp sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends cp
