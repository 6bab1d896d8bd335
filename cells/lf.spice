* lf: passive second-order loop filter
.subckt lf vc vss
* loop at Icp = 50 uA
*
*   corner    R       C1       R C1      KVCO        fc        PM     PM with sampling
*   tt        8.70k   40.8 pF  0.354 us  0.98 GHz/V  2.32 MHz  67.7   54.6 deg
*   ss_hot   10.11k   45.7 pF  0.461 us  0.58 GHz/V  1.60 MHz  67.6   58.6 deg
*   ss_cold   9.52k   45.7 pF  0.435 us  0.76 GHz/V  1.97 MHz  67.6   56.6 deg
*   ff_cold   7.29k   36.1 pF  0.263 us  1.47 GHz/V  2.93 MHz  67.7   51.2 deg
*
* The margin is thinnest at ff_cold because KVCO spreads 2.55x over the corners.
* R, 8.7 kOhm at tt
xr1 vc vz vss sky130_fd_pr__res_high_po w=1 l=25.6
* C1, 14 x 2.89 pF
* R C1 sets the lock's settling tail and is longest at ss_hot, so C1 is sized there.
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
* C2, 1.65 pF
xc2 vc vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* vc wire, 300 um
cw_vc vc vss 30f
.ends lf
