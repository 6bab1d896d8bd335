* hogback: integer-N synthesizer, top level. Included by the decks that need it, never listed
* in signoff (a listed parent would hide its children's layouts).
*
* vdda   : pump, error amplifier, VCO, filter (1.62 to 1.98 V)
* vddd   : PFD, divider and N controller (same voltage as vdda)
* vss    : the one ground
* ibias  : 10 uA reference current from the SoC, into the pump's NMOS diode
* ref    : 32 MHz CMOS reference clock, vddd levels
* n4..n0 : N in binary, 16 to 31 legal for the chain, 27 to 29 in band
* rst_n  : asynchronous reset of the N controller, which loads N = 28
* n_err  : high while the pins hold an N outside 27 to 29; the loop keeps the last valid N
* out    : LO output, full swing, into the transceiver's LO buffer (50 fF)
*
* The technique: the pump's UP current is servoed to its DN current by the error amplifier, which
* holds the replica branch's middle node (rep) at the control voltage vc through the shared PMOS
* gate vgp; UP = DN at whatever vc the loop settles to, with no trim.
.subckt hogback vdda vddd vss ibias ref n4 n3 n2 n1 n0 rst_n n_err out
xpfd ref fb up upb dn dnb vddd vss pfd
xcp up upb dn dnb vc rep vgp ibias ib_ea vdda vss cp
xea rep vc vgp ib_ea vdda vss ea
xlf vc vss lf
xvco vc ck out ibias vdda vss vco
* Vaucher chain: cell k takes its clock from cell k-1's co and its modulus input from cell k+1's mo;
* fb = mo of the first cell (retimed by the VCO clock); the last cell's mi is tied high.
xd1 ck m2 p0 c1 fb vddd vss div23t
xd2 c1 m3 p1 c2 m2 vddd vss div23s
xd3 c2 m4 p2 c3 m3 vddd vss div23s
xd4 c3 vddd p3 c4 m4 vddd vss div23s
* N controller (rtl/nctl.sv) in Icarus through d_cosim, clocked by fb. The deck builds nctl.vvp
* in its run folder (tb/nctl_cosim.sv around rtl/nctl.sv) before the transient.
* Bridge timing from the routed nctl at tt (flow/run.sh): clock insertion of two
* sky130_fd_sc_hd__clkbuf_2 (0.27 ns); dfrtp_1 clock to Q and the clkdlybuf4s15_1 output
* buffer (0.65 ns); that buffer's output edge into the divider's p input (0.1 ns).
anctl_in [fb rst_n n4 n3 n2 n1 n0] [fb_d rst_n_d n4_d n3_d n2_d n1_d n0_d] nctl_in
anctl [fb_d rst_n_d n4_d n3_d n2_d n1_d n0_d] [p3_d p2_d p1_d p0_d n_err_d] nctl_logic
anctl_out [p3_d p2_d p1_d p0_d n_err_d] [p3 p2 p1 p0 n_err] nctl_out
.model nctl_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.27n fall_delay=0.27n)
.model nctl_logic d_cosim simulation="ivlng" sim_args=["nctl.vvp"] delay=0.65n
.model nctl_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)
* estimated wire loads: fb runs ~150 um from the divider to the PFD; ck ~50 um to the first cell
cwfb fb vss 15f
* nctl clock pin (clkbuf_2 input, 2.2 fF in its Liberty)
cnctlfb fb vss 2.2f
cwck ck vss 5f
.ends hogback
