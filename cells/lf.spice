* lf: passive second-order loop filter
.subckt lf vc vss
* loop at Icp = 50 uA, from the model bench's fit of this netlist at each corner
*
*   corner    R       C1       C2       R C1      KVCO        fc        PM     PM with sampling
*   tt        7.10k   36.6 pF  1.10 pF  0.260 us  0.99 GHz/V  2.00 MHz  67.5   56.3 deg
*   ss_hot    8.25k   41.0 pF  1.24 pF  0.338 us  0.56 GHz/V  1.33 MHz  65.8   58.3 deg
*   ss_cold   7.78k   41.0 pF  1.24 pF  0.319 us  0.76 GHz/V  1.67 MHz  67.8   58.4 deg
*   ff_cold   5.96k   32.4 pF  0.98 pF  0.193 us  1.47 GHz/V  2.51 MHz  66.7   52.6 deg
*
* R C1 is the phase's settling tail and is longest at ss_hot, so it is held near 0.34 us there.
* R sets fc, which the fast corner's sampling lag caps; b = 1 + C1/C2 = 34 keeps the pole clear.
* The crossing ss, -40 C, passives low, 1.62 V is the tightest (50.6 deg): low fc beside a high zero.
* R, 7.1 kOhm at tt
xr1 vc vz vss sky130_fd_pr__res_high_po w=1 l=20.7
* C1, 14 x 2.61 pF
xc1a vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1b vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1c vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1d vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1e vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1f vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1g vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1h vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1i vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1j vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1k vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1l vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1m vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xc1n vz vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* C2, 1.10 pF
xc2 vc vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* vc wire, 300 um
cw_vc vc vss 30f
.ends lf
