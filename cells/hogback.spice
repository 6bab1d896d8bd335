* hogback: integer-N synthesizer, top level. Included by the decks that need it, never listed
* in signoff (a listed parent would hide its children's layouts).
*
* vdda   : pump, error amplifier, VCO, filter (1.62 to 1.98 V)
* vddd   : PFD and divider (same voltage as vdda)
* vss    : the one ground
* ibias  : 10 uA reference current from the SoC, into the pump's NMOS diode
* ref    : 32 MHz CMOS reference clock, vddd levels
* n4..n0 : N in binary, 16 to 31 legal for the chain, 27 to 29 in band. Until the N controller
*          (rtl/nctl.sv) exists, p3..p0 = n3..n0 directly; n4 is 1 for every legal N and is not
*          used by the chain (N = 16 + 8 p3 + 4 p2 + 2 p1 + p0).
* out    : LO output, full swing, into the transceiver's LO buffer (50 fF)
*
* The technique: the pump's UP current is servoed to its DN current by the error amplifier, which
* holds the replica branch's middle node (rep) at the control voltage vc through the shared PMOS
* gate vgp; UP = DN at whatever vc the loop settles to, with no trim.
.subckt hogback vdda vddd vss ibias ref n4 n3 n2 n1 n0 out
xpfd ref fb up upb dn dnb vddd vss pfd
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda vss cp
xea rep vc vgp ib_ea vdda vss ea
xlf vc vss lf
xvco vc ck out ibias vdda vss vco
* Vaucher chain: cell k takes its clock from cell k-1's co and its modulus input from cell k+1's mo;
* fb = mo of the first cell (retimed by the VCO clock); the last cell's mi is tied high.
xd1 ck m2 n0 c1 fb vddd vss div23t
xd2 c1 m3 n1 c2 m2 vddd vss div23s
xd3 c2 m4 n2 c3 m3 vddd vss div23s
xd4 c3 vddd n3 c4 m4 vddd vss div23s
* estimated wire loads: fb runs ~150 um from the divider to the PFD; ck ~50 um to the first cell
cwfb fb vss 15f
cwck ck vss 5f
.ends hogback
