* lf: passive second-order loop filter, R in series with C1, C2 shunt, both on vc
*
* Ct = Icp KVCO sqrt(b) / (N (2 pi fc)^2), b = 1 + C1/C2 = 25, R = sqrt(b) / (2 pi fc C1) (R13).
* The zero's time constant R C1 is the settling tail whatever KVCO is (W1), so C1 is sized at the
* high passive corner. Loop gain (Icp/2pi) Z(s) (2 pi KVCO / s) / N e^(-sT/2) at each corner, with
* R and C from the kit at that corner and KVCO at the lock point from the vco bench (Icp = 50 uA):
*
*   corner    R       C1       R C1      KVCO        fc        PM     PM with sampling
*   tt        8.70k   40.8 pF  0.354 us  0.98 GHz/V  2.32 MHz  67.7   54.6 deg
*   ss_hot   10.11k   45.7 pF  0.461 us  0.58 GHz/V  1.60 MHz  67.6   58.6 deg
*   ss_cold   9.52k   45.7 pF  0.435 us  0.76 GHz/V  1.97 MHz  67.6   56.6 deg
*   ff_cold   7.29k   36.1 pF  0.263 us  1.47 GHz/V  2.93 MHz  67.7   51.2 deg
*
* The margin is thin at ff_cold: 51.2 deg against the 52 deg target and the 50 deg row, because
* KVCO spreads 2.55x over the corners (docs/design-notes.md, vco 8). The model will print loop_pm.
*
.subckt lf vc vss
* R: w = 1 um (sigma small, 1/f noise low), l = 25.6 um: body 325 * 25.85 / 1 = 8.4 k plus two heads
* of about 0.15 k = 8.6 kOhm at tt.
xr1 vc vz vss sky130_fd_pr__res_high_po w=1 l=25.6
* C1 = 40.4 pF: 14 units of 38 x 38 um (2.89 pF each, 20,200 um^2 in all); bottom plate on vss.
* R C1 is 0.35 us at tt and 0.46 us at ss_hot (46 pF gave 0.51 us there, a lock 3 to 4% inside
* the limit).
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
