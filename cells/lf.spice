* lf: passive second-order loop filter, R in series with C1, C2 shunt, both on vc.
*
* Sizing (architecture "Loop", review R13), at the geometric centre of the KVCO spread:
*   Icp = 50 uA, KVCO = 0.85 GHz/V, N = 28, fc = 2 MHz, b = 1 + C1/C2 = 25
*   Ct  = Icp KVCO sqrt(b) / (N (2 pi fc)^2)
*       = 50e-6 * 0.85e9 * 5 / (28 * (2 pi 2e6)^2) = 48 pF
*   C1  = Ct (b - 1) / b = 46 pF,  C2 = Ct / b = 1.9 pF
*   R   = sqrt(b) / (2 pi fc C1) = 5 / (1.257e7 * 46e-12) = 8.6 kOhm
*   zero at 1 / (2 pi R C1) = 0.40 MHz, pole at b times that = 10 MHz;
*   peak PM = atan(sqrt b) - atan(1 / sqrt b) = 67 deg before reference sampling.
* The printed formula of the first plan lacked (2 pi)^2 and gave 170 pF (R13).
*
* Devices: res_high_po (325 Ohm/sq body, tc kept in ngspice; res_xhigh_po is avoided, tool notes)
* and cap_mim_m3_1 (2 fF/um^2), top plate (c0) on the signal node, bottom plate on vss.
.subckt lf vc vss
* R: w = 1 um (sigma small, 1/f noise low), l = 25.6 um: body 325 * 25.85 / 1 = 8.4 k plus two heads
* of about 0.15 k = 8.6 kOhm at tt.
xr1 vc vz vss sky130_fd_pr__res_high_po w=1 l=25.6
* C1 = 40.4 pF: 14 units of 38 x 38 um (2.89 pF each, 20,200 um^2 in all); bottom plate on vss.
* Sized so that the zero's time constant R C1 (the settling tail, review W1) is 0.35 us at tt and
* about 0.45 us at ss_hot's high passives and temperature (46 pF gave 0.51 us there and a lock
* 3 to 4% inside the limit).
xc1a vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1b vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1c vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1d vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1e vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1f vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1g vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1h vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1i vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1j vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1k vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1l vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1m vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xc1n vz vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* C2 = 1.65 pF: one 29 x 29 um unit (b = 1 + C1/C2 = 25 as before)
xc2 vc vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* estimated wire load: vc runs from the pump to the filter and the VCO, about 300 um of metal 2
cw_vc vc vss 30f
.ends lf
