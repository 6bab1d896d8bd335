# Review table

The project's own table of the design review's findings (R1 to R15, held on the plan) and of the
second review's cases (S1 to S4, issue 4): for each, the test or run that shows it, and its status.
"Run" names the command and corner; figures are from the schematic unless said otherwise. A finding
is *shown* only where the named run was made and read; *open* where it was not, or failed.

## Design review of the plan (R1 to R15)

| id | finding (short) | shown by | figure and run | status |
|---|---|---|---|---|
| R1 | from rest the servo shuts UP off | `cp` bench row `cp_startup` (i_up_min_ua, vc 0 to 0.5 V, both switches on); `loop` from vc = 0 | i_up_min_ua worst 43.8 uA (ss_cold), CI run of c19df4d; the loop locks from vc = 0 at tt in 2221 ns (same run) | shown; the detector behind the floor trips at lock in some mismatch samples at ss (design notes), open |
| R2 | offset budget at tt only; ref and fb edges differ | `pfd` bench (reset_ps, skew_ps; fb shaped like mo1, ref with 200 ps edges), rows `pfd_reset`, `pfd_skew`; identical three-stage input stages | reset 297 (tt), 435 (ss_cold), 423 (ss_hot), 218 (ff_cold) ps; skew 5.1 (tt), 15.5 (ss_cold), 16 (ss_hot), -0.4 (ff_cold) ps, `signoff sim ... pfd --corner C` | open: skew above 10 ps at ss (signoff/pending) |
| R3 | lock-up at the rail: the chain must follow the VCO | `divmax` bench, row `divmax` (VCO at vc = vdda into the chain at N = 31 and 16) | miscounts 0 at tt, ss_hot, ss_cold, ff_cold; fVCO(vdda) 1619, 1120, 1224, 2342 MHz (`signoff sim ... divmax --corner C`); scratch fmax of div23t 4.3/3.0/2.7/5.8 GHz and div23s 2.1/1.4/1.2/3.1 GHz at tt/ss_hot/ss_cold/ff_cold | shown at the four corners; crossings not run yet |
| R4 | model tables miss the path from rest | model sweeps from vc = 0 | the model is not built | open (not built yet) |
| R5 | the VCO's low end is fastest hot | `vco` rows with `at` (both supplies, both temperatures) | vco_low worst 729 MHz (ff, 85 C, 1.98 V), vco_high worst 1015.5 MHz (ss, 85 C, 1.62 V), `signoff sim ... vco --corner C` at every corner | shown |
| R6 | the loop bench cannot see a wrong divide ratio | hogback/measure.py counts `out` edges per reference cycle; tests `test_n_minus_one_edges_breaks_lock`, `test_twice_the_frequency_is_not_locked`; `nsel` bench | 28 edges in the last cycle at tt (`loop`); N = 27 and 29: 0 miscounts, 372 ppm (`signoff sim ... nsel --corner tt`) | shown |
| R7 | the NAND PFD's active edge | `pfd` bench rows `pfd_ref_lead` (UP for ref leading 1 ns) and `pfd_fb_lead` (DN for fb leading 1.5 ns) | 1005/1512 ps (tt), 999/1521 (ss_cold), 997/1527 (ss_hot), 1005/1506 (ff_cold) | shown |
| R8 | the ea bench held vc with a source | `ea` bench: cp + ea + lf, vc through 1 MOhm, both switches on and both off | ea_pm 67.8 deg at tt | shown |
| R9 | offset at the wrong place, paired by index | measure.py: nearest-edge pairing wrapped to +-T/2, settled window; tests `test_missing_fb_edge_keeps_pairing`, both lead orders, `test_unsettled_record_gives_failing_figure` | `make test` (pytest, 22 tests) | shown |
| R10 | CI time undercounted | run times per bench at tt, one thread; the whole CI's wall time | see "Run cost" below | open: the loop takes 26 to 34 min a corner against 15 booked; CI 62 min against 45 |
| R11 | the servo cannot be compensated at vgp alone | `ea` bench (Tian), Miller Cc 3.2 pF with 5.1 kOhm from rep to vgp in cells/cp.spice | ea_pm 67.8 (tt), 77.8 (ss_cold), 73.3 (ss_hot), 61.3 (ff_cold) deg, `signoff sim ... ea --corner C --samples 0` | shown; thin at ff_cold |
| R12 | the loop's offset row at ss_cold, unsettled window | `loop` rows at every corner; `spo` at each corner's lock voltage | CI run of c19df4d: tt lock 2221 ns, spo 2.8 ps; ss_hot and ss_cold lock 3283 ns, offset unsettled (9999, a failing figure); ff_cold 1877 ns and 8.8 ps from `signoff sim ... loop --corner ff_cold` at commit 1f7740a (trapezoidal rule, earlier PFD drivers; timed out in CI); spo bench without mismatch 5.8 (tt), 3.3 (ss_hot), 1.4 (ss_cold), 9.3 (ff_cold) ps | open at the corners (signoff/pending) |
| R13 | loop sizing formula and spread | cells/lf.spice comments: Ct = Icp KVCO sqrt(b) / (N (2 pi fc)^2) = 48 pF, C1 46 pF, C2 1.9 pF, R 8.6 kOhm | written; loop_pm needs the model | formula shown; PM open (model not built) |
| R14 | no sigma allocation under mismatch | cells/cp.spice comments: DN 400 um^2, UP 420 um^2, replica 200/210 um^2 as unit instances; `spo_mismatch`, `cp_match_mismatch` | cp: 3 sigma -3.36% at tt (30 samples, first cut); spo: mean 4.4, sigma 19.5, 3 sigma 62.8 ps at tt (`signoff sim ... spo --corner tt -j 4`) | open: spo_mismatch misses at tt |
| R15 | pfet_01v8's threshold is high | lvt EA input pair and VCO mirrors; `ea` bench input-pair sweep (gm_min_ratio); VCO f(vc) to vdda at ss_cold | ss_cold: EA total input gm 41 to 90 uS over vcm 0 to vdda (gm_min_ratio 0.46), `signoff sim ... ea --corner ss_cold --samples 0`; VCO at ss, -40 C, 1.62 V: f rises from 470 MHz (vc 0 to 0.5 V) to 1081 (1.3 V) and 1224 MHz (vdda), monotonic (scratch sweep of cells/vco.spice) | shown |

## Second review (issue 4, cases S1 to S4)

| id | case (short) | what was done | shown by | status |
|---|---|---|---|---|
| S1 | no bench runs N = 27 or 29, so a swapped program bit passes | `nsel` bench: the whole synthesizer from the pins at N = 27 and 29, filter preset near lock; rows `nsel_counts` (exactly N out edges in each of the last 8 cycles) and `nsel_freq` (within 1000 ppm), at tt | 0 miscounts, 863.68 and 927.95 MHz (372 ppm), `signoff sim ... nsel --corner tt`; tests of `measure nsel` in both directions | fixed (N through NCTL: not built yet) |
| S2 | offset measured after the PFD's input stages | `loop` spo_ps and the `spo` bench now measure between the rising edges at the PFD's ref and fb pins at half vddd; refi/fbi stay as spo_core_ps | loop at tt: spo_ps 7.7 ps at the pins, 3.3 ps at refi/fbi | fixed |
| S3 | the 1 ps a cycle drift allowance hides a slow tail | measure.py fits a + b exp(-k/tau) over the last 32 cycles and reports the larger in magnitude of the fit's a and the 16-cycle mean; a poor fit (rms > 2 ps) is a failing figure | `test_slow_tail_reports_the_final_offset` (37 ps approached from below with a 9.5-cycle tail reads 37, not the window's 33), `test_tail_fit_prefers_the_larger_of_mean_and_final` | fixed |
| S4 | an off-node holder amplifier with no stability check | this pump has no holder amplifier: each source's off current is steered into rep, which the servo's own EA holds at vc; the servo loop is broken at vgp with the switches both on and both off (steering active) | `ea` bench, pm_deg over both states and three control voltages | wrong for this design; the servo's margin covers the steering state |

## Run cost (R10)

Times of one run on one thread at tt, from `signoff sim signoff/hogback.toml BENCH --corner tt`
(wall clock with the machine otherwise busy with at most three other runs):

| bench | one run | runs in `signoff run` | core-minutes |
|---|---|---|---|
| loop (4 us, 440 MOSFETs, 10 ps steps) | 26 min | 4 | 104 |
| nsel (2 x 1.5 us) | 18.4 min | 1 | 18 |
| spo | 55 s | 120 (30 samples x 4 corners) | 110 |
| cp | 8.5 s | about 125, and 120 in cpcore | 35 |
| vco | about 24 s | 16 | 6 |
| divmax | 1.9 min | 4 | 8 |
| ea | 7.7 s | 4 | 0.5 |
| pfd | 17 s | 4 | 1 |

About 280 core-minutes against the 240 booked; the loop misses its 15-minute budget by 11 minutes
(73%) on a quiet machine. The whole CI (`.ci/run` on a clean clone of commit c19df4d, 8 cores) took
3746 s (62 minutes) against the 45 booked, 17 minutes over: signoff started the nsel bench last,
after the loop and spo runs, and with eight runs side by side the loop at ff_cold ran out of its
40 minutes (`minutes = 40` in signoff/hogback.toml), so `lock_time` and `spo_lock` print no figure
in that run (both rows are pending; their per-corner figures are from single-corner runs).
