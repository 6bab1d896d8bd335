* vco: three-stage current-starved ring oscillator with a degenerated-NMOS V-to-I and full-swing
* buffers to ck (first divider cell) and out (LO pin, 50 fF).
*
* Frequency law. Each stage's edge is a starved current charging its node, helped by the charge
* that the starving device's node shares with it. f(I_ref) is sublinear, and its slope at lock
* is not constant: 17 to 36 MHz per uA of I_ref over process, 1.62 to 1.98 V and -40 to 85 C
* (scratch sweep of this ring with an ideal I_ref), higher at 1.98 V and at -40 C. That slope,
* not the V-to-I (1.2x), sets most of the KVCO spread (docs/design-notes.md).
* V-to-I: I_ref = (vc - Vgs(xmvi)) / Rs + I0, with I0 a mirror of the SoC's ibias, so that the
* lock point no longer follows vdda.
* The ring starving devices carry 2 x I_ref (xmps = 2 x xmpd, xmns = 2 x xmnd).
*
* Current limit (review R3). The only limit is the V-to-I compliance: above about vc = 1.3 V at
* 1.62 V xmvi leaves saturation (its drain is vbp = vdda - Vsg(xmpd)) and f(vc) flattens. A MOSFET
* limiter with its gate at a rail scales with process and supply as much as the demand does, so no
* size of one kept f(1.3 V) >= 1000 MHz at ss 1.62 V while cutting f(vdda) at ff_cold (see
* docs/design-notes.md); f(vdda) at ff_cold is about 2.3 GHz.
*
* Devices: MOSFET w, l in um; single fingers, ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
.subckt vco vc ck out nb vdda vss
*
* ---- V-to-I ----
* xmvi: wide (w/l = 10) so that its overdrive stays small at the lock current (12 uA at
* tt): the curve is set by Rs, not by the NMOS's beta; l = 1 keeps its Vt spread and 1/f noise low.
xmvi vbp vc ns vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rs: 55 squares of res_high_po, about 18 kOhm at tt: dI_ref/dvc ~ 37 uA/V near lock, KVCO
* ~ 1.0 GHz/V at tt (46 squares gave 1.11 GHz/V at 1.8 V, 27 C).
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=55
* I0: 6 units of the pump's ibias diode (w = 4, l = 10, 2.5 uA each), gate nb = ibias: 15 uA from
* vbp whatever vdda, puts the lock near 0.8 V at tt; the same unit as the diode in cp.
xm0a vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0b vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0c vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0d vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0e vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm0f vbp nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmpd: the PMOS diode, lvt so that vbp stays high enough for xmvi to stay saturated up to
* vc ~ 1.3 V at ss_cold 1.62 V (R15); w = 4, l = 0.5 for a small Vov (vdda - vbp = 0.75 V at tt).
xmpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xmpn, xmnd: copy I_ref into the NMOS diode that biases the N starving devices (1:1, then 1:2).
xmpn vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load: the two bias rails run ~60 um along the three stages
cwbp vbp vss 5f
cwbn vbn vss 5f
*
* ---- ring: three current-starved inverters, r3 -> r1 -> r2 -> r3 ----
* xmps: P starving, 2 x xmpd (w = 8), lvt and l = 0.5 like the diode so the mirror holds.
* xmp: ring PMOS, lvt (l = 0.35, the lvt minimum): a pfet_01v8 in series with the starving device
* has too little gate drive at ss -40 C 1.62 V (R15). w = 2 against the NMOS's 1 for equal edges.
* xmn: ring NMOS, minimum length, w = 1: small node capacitance, current set by the starving device.
* xmns: N starving, 2 x xmnd (w = 4, l = 0.5).
xmps1 sp1 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 r1 r3 sp1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 r1 r3 sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmps2 sp2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 r2 r1 sp2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 r2 r1 sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmps3 sp3 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 r3 r2 sp3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 r3 r2 sn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire load: each ring node ~20 um of metal 1
cw1 r1 vss 2f
cw2 r2 vss 2f
cw3 r3 vss 2f
*
* ---- buffers ----
* Every ring node drives the same first inverter (xb1, 1/0.5, small: it sees the ring's slow
* edges, so its crowbar current is kept low) and that drives the same second inverter (xb2, 2/1),
* so the three nodes are loaded alike. b1 -> ck drives the first divider cell; b2 -> c2 -> out
* through xb3 (6/3, taper 3) into 50 fF; the third chain ends in c3 and drives nothing.
xb1p1 b1 r1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n1 b1 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p2 b2 r2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n2 b2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p3 b3 r3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n3 b3 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* second inverters: ck drives the TSPC cell's clock gates (about 10 fF) plus the ck wire
xb2p1 ck b1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n1 ck b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p2 c2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n2 c2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p3 c3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2n3 c3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output driver: 50 fF at up to ~2 GHz; taper 3 from xb2
xb3p out c2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb3n out c2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vco
