* fb as the loop makes it, for the spo bench and the model's cycle-charge sweep
* The loop's fb is div23t's mo: qb's pull-up, the NAND with m and the 4/2 driver into the top's fb
* wire. The same devices here give fb the corner's own edge (120 to 150 ps 10-90 at ss, 85 at
* ff_cold), which a fixed ramp did not. ya is the TSPC stage-2 node that pulls qb up.
.subckt fbdrive ya fb vddd
* qb driver: xmpa5 and the xmna5/xmna6 stack with ci high
xfqp qb ya vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfqn1 qb vddd fq1 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfqn2 fq1 ya 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* qb's other gates: the q inverter, the co inverter, xmpa1/xmna1 and the m latch
xfl1p fl1 qb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl1n fl1 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xfl2p fl2 qb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfl2n fl2 qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfl3p fl3 qb vddd vddd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=6.98 ps=6.98
xfl3n fl3 qb 0 0 sky130_fd_pr__nfet_01v8 w=1.07 l=0.15 ad=0.31 as=0.31 pd=2.72 ps=2.72
cfqb qb 0 1f
cfl2 fl2 0 4f
* mob = NAND(qb, m) with m high
xfop1 mob qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfop2 mob vddd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfon1 mob qb fo1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfon2 fo1 vddd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* fb driver
xfdp fb mob vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfdn fb mob 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mo's own wire, the top's 150 um fb wire and the N controller's clock pin
cfmo fb 0 2f
cwfb fb 0 15f
cnctlfb fb 0 2.2f
.ends fbdrive
