* hogback: integer-N synthesizer, top level (included by the decks, never listed in signoff)
.subckt hogback vdda vddd vss ibias ref n4 n3 n2 n1 n0 rst_n n_err out
xpfd ref fb up upb dn dnb vddd vss pfd
* the pump's diode on its own copy of ibias; the pin's diode feeds the VCO
xbias ibias ibcp vdda vss bias
xcp up upb dn dnb vc rep vgp ibcp ib_ea vdda vss cp
xea rep vc vgp ib_ea vdda vss ea
xlf vc vss lf
xvco vc ck out ibias vdda vss vco
* Vaucher chain, fb = mo of the first cell
xd1 ck m2 p0 c1 fb vddd vss div23t
xd2 c1 m3 p1 c2 m2 vddd vss div23s
xd3 c2 m4 p2 c3 m3 vddd vss div23s
xd4 c3 vddd p3 c4 m4 vddd vss div23s
* N controller (rtl/nctl.sv) in Icarus; the deck builds nctl.vvp in its run folder
* Bridge delays are the routed block's at tt: clock insertion 0.27 ns, clock to p 0.65 ns,
* p's edge 0.1 ns.
* A dac bridge sits at its logic-0 level until the logic's first event (0.9 ns), so p3 and p2
* leave tb/nctl_cosim.sv inverted and their bridge maps 0 to vddd: the divider sees the reset
* value p = 1100 (N = 28) from the operating point on, as the real block's reset gives it,
* never p = 0000. live (rst_n as the logic sees it) is for the decks: high once Icarus runs.
anctl_in [fb rst_n n4 n3 n2 n1 n0] [fb_d rst_n_d n4_d n3_d n2_d n1_d n0_d] nctl_in
anctl [fb_d rst_n_d n4_d n3_d n2_d n1_d n0_d] [p3n_d p2n_d p1_d p0_d n_err_d live_d] nctl_logic
anctl_hi [p3n_d p2n_d] [p3 p2] nctl_out_n
anctl_lo [p1_d p0_d n_err_d live_d] [p1 p0 n_err live] nctl_out
.model nctl_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.27n fall_delay=0.27n)
.model nctl_logic d_cosim simulation="ivlng" sim_args=["nctl.vvp"] delay=0.65n
.model nctl_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)
.model nctl_out_n dac_bridge(out_low={vddd} out_high=0 t_rise=0.1n t_fall=0.1n)
* wire loads, fb 150 um and ck 50 um
cwfb fb vss 15f
* nctl clock pin (clkbuf_2 input)
cnctlfb fb vss 2.2f
cwck ck vss 5f
.ends hogback
