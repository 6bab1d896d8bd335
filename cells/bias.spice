* bias: the SoC's ibias pin to the VCO's offset mirror, and a copy of it to the pump's own diode
* The pump's mirrors and the VCO shared one diode node, about 14 pF of l = 10 gates held by the
* diode's 1/gm. The pump's switching kicked it (likely through the DN and replica sources, whose
* drains leave saturation when rep falls in long UP pulses; those drains were not recorded):
* ibias rose by up to 35 mV in acquisition and recovered with about 250 ns, and the
* VCO, whose offset current mirrors it, ran up to 15% above its static f(vc) (design notes, ibias
* lifted in acquisition). Here the pin's diode feeds the VCO alone, as in the vco bench, and the
* pump gets 10 uA from a PMOS mirror into its own diode, whose kicks stay there.
.subckt bias ibias ibcp vdda vss
* pin diode, four units as the pump's and the vco bench's: 2.5 uA a unit, so the VCO's six give 15 uA
xmd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy, four units: 10 uA. Its drain pc sits at 1.01 V at tt and 0.75 V at ss_cold against the
* diode's 0.76 and 0.78 V; at l = 10 the copy gives 10.11 and 9.99 uA there (an operating point of
* this cell into a four-unit diode), and the pump's UP is servoed to DN whatever DN is.
xmc1 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc3 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 pc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode and mirror, lvt, w/l = 4: at w = 4 the diode took 1.1 V of Vsg and left the copy
* 0.5 V of Vds at ss_cold; 64 um2 a device keeps the pair's current mismatch near 0.5%
xmpd pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo ibcp pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
