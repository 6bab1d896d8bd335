* hogback: integer-N synthesizer, top level (included by the decks, never listed in signoff)
.subckt hogback vdda vddd vss ibias ref n4 n3 n2 n1 n0 out
xpfd ref fb up upb dn dnb vddd vss pfd
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda vss cp
xea rep vc vgp ib_ea vdda vss ea
xlf vc vss lf
xvco vc ck out ibias vdda vss vco
* Vaucher chain, fb = mo of the first cell; p3..p0 = n3..n0 until the N controller is in
xd1 ck m2 n0 c1 fb vddd vss div23t
xd2 c1 m3 n1 c2 m2 vddd vss div23s
xd3 c2 m4 n2 c3 m3 vddd vss div23s
xd4 c3 vddd n3 c4 m4 vddd vss div23s
* wire loads, fb 150 um and ck 50 um
cwfb fb vss 15f
cwck ck vss 5f
.ends hogback
