Design review
=============

The one review table of hogback-synth: every finding of the review of the plan (R1 to R15), of
the second review (S1 to S4), of the review of the landed circuit (V1 to V10) and of that
revision's own review (W1 to W5), of the third part (X1 to X14), and of the review of the corners
and the drawn core (Y1 to Y10) with its own review (Z1 to Z5), and of the review of the settled loop
(T1 to T10), and of issue 27 (I27). Severity: *high* breaks a locked row or the lock itself,
*medium* takes a row's margin or the CI budget, *low* is a bench or document fault. Figures are
from the schematic unless marked *extracted* (cp and ea drawn, layout/cpcore.py). "CI" is the
run of ``.ci/run`` named in the README's results table; the other runs are
``signoff sim signoff/hogback.toml BENCH --corner C`` at the commit named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - vc = 0: the replica has no headroom and the servo shuts UP off
     - high
     - start-up floor of 50 uA in cp, enabled while vc is below vref (a comparator on vc since V5;
       vref 0.33 to 0.43 V over the corners since commit 0c672a4)
     - row ``cp_startup`` (>= 40 uA for vc 0 to 0.5 V) at every corner in CI; ``loop`` from vc = 0
   * - R2
     - reset pulse 1 ns x 4% at ss_cold; ref's slow edge against fb's fast one
     - high
     - reset <= 500 ps at ss; identical three-stage input stages
     - rows ``pfd_reset``, ``pfd_skew`` at every corner in CI
   * - R3
     - VCO at vc = vdda faster than the chain follows: lock-up at the rail
     - high
     - f(vdda) <= 0.8 fmax of the chain; no limiter that spreads with process (design notes, Current limiters)
     - row ``divmax`` (N = 31 and 16 at vc = vdda) at every corner in CI and at the crossings
   * - R4
     - model tables extrapolated on the path from rest
     - medium
     - the model sweeps the pump and the VCO from vc = 0 to vdda, fine near the VCO's threshold
       with f = 0 allowed, and a table asked outside its range raises an error (X3)
     - tests/test_model.py; rows ``loop_pm`` and ``model_lock_time`` in CI
   * - R5
     - the VCO's low end is fastest hot
     - high
     - rows run at both ends of supply and temperature (``at``)
     - rows ``vco_low``, ``vco_high`` in CI
   * - R6
     - a wrong divide ratio passes the loop bench
     - high
     - exactly N ``out`` edges in each reference cycle
     - tests ``test_wrong_ratio_never_locks`` (N - 1, N + 1), ``test_twice_the_frequency_is_not_locked``; ``nsel``
   * - R7
     - the NAND core acts on falling edges
     - high
     - inverting input stages: the PFD acts on rising edges
     - rows ``pfd_ref_lead``, ``pfd_fb_lead`` at every corner in CI
   * - R8
     - the ea bench held vc with a source
     - medium
     - cp + ea + lf, vc through 1 MOhm, switches on and off
     - ``ea`` bench, row ``ea_pm`` in CI
   * - R9
     - offset paired by index, at the wrong nodes
     - medium
     - nearest-edge pairing wrapped to +-T/2, settled window
     - ``make test`` (``test_missing_fb_edge_keeps_pairing``, ``test_unsettled_record_gives_failing_figure``)
   * - R10
     - CI time undercounted
     - medium
     - see V2
     - ``.ci/run`` prints its core-minutes
   * - R11
     - the servo cannot be compensated at vgp alone
     - high
     - Miller Cc 3.2 pF with Rz from rep to vgp, in cp
     - row ``ea_pm`` at every corner, extracted, in CI
   * - R12
     - offset row at ss_cold; unsettled window
     - high
     - reset and skew limits; lock time target (see W1)
     - rows ``spo_lock``, ``lock_time`` in CI
   * - R13
     - loop sizing formula lacked (2 pi)^2
     - medium
     - Ct = Icp KVCO sqrt(b) / (N (2 pi fc)^2), in cells/lf.spice
     - ``loop_pm`` needs the model (signoff/pending)
   * - R14
     - no sigma allocation under mismatch
     - high
     - unit-instance sources, about 200 um^2 or more each
     - rows ``spo_mismatch``, ``cp_match_mismatch`` (30 samples, every corner) in CI
   * - R15
     - pfet_01v8's threshold leaves a dead band at ss_cold
     - high
     - lvt input pairs and VCO mirrors
     - ``ea`` figure ``gm_min_ratio`` at ss_cold; ``vco`` f(vc) at ss
   * - S1
     - no bench at N = 27 or 29: a swapped program bit passes
     - high
     - ``nsel`` bench from the pins, preset near each N's lock voltage (0.80, 0.86 V) since V2
     - rows ``nsel_counts``, ``nsel_freq`` at tt in CI
   * - S2
     - offset measured after the PFD's input stages
     - medium
     - offset between ref and fb at the pins
     - ``loop`` and ``spo`` figures ``spo_ps``
   * - S3
     - the drift allowance hides a slow tail
     - medium
     - exponential tail fit over the last 32 cycles
     - ``test_slow_tail_reports_the_final_offset``
   * - S4
     - an off-node holder amplifier with no stability check
     - low
     - none: this pump has no holder; the servo's own EA holds rep
     - ``ea`` bench covers the steering state (switches off)
   * - V1
     - an ``out`` edge within a ps of each ref edge flips the count between N - 1 and N + 1
     - high
     - each cycle's edges counted from half a VCO period after its ref edge (hogback/measure.py)
     - ``test_edges_straddling_ref_do_not_unlock``, ``test_wrong_ratio_never_locks``,
       ``test_count_window_starts_half_a_vco_period_after_ref``; the first circuit's tt record re-read: 2220.85 ns with either window
   * - V2
     - loop 26 to 34 min a corner; CI 280 core-minutes
     - high
     - KLU in the loop and nsel decks; nsel 2 x 1 us from a preset near each N; spo in three VCO
       runs and two 25 ns charge runs (55 to 38 s; the VCO off for the charge runs since commit 0c672a4);
       cp mismatch samples 20 to 8.8 s. Coarser steps and device bypass were refused by the
       acceptance rule (design notes, Loop run time). Not met: the loop stays above 10 min a corner
     - run cost below; ``.ci/run``'s core-minutes; signoff/pending ``ci_budget``
   * - V3
     - lock 3283 ns at ss in CI
     - high
     - see W1
     - row ``lock_time`` in CI
   * - V4
     - KVCO x2 over corners; PM 46 to 51 deg at ff_cold
     - high
     - offset current mirrored from ibias (lock voltage 0.79 to 0.99 V everywhere); the KVCO
       spread stays 2.55x, set by the ring (design notes, KVCO spread at lock)
     - ``vco`` figures ``v_lock_v``, ``kvco_ghz_per_v`` at every corner and end; ``loop_pm`` needs the model
   * - V5
     - the floor's detector trips at lock under mismatch (ss: -149 to -273 ps)
     - high
     - enable sensed on vc by a comparator against vref; vref lowered to 0.33 to 0.43 V (commit 0c672a4)
       after it let the floor on at vc = 0.5 V in one ss_hot sample (design notes, Floor on at 0.5 V at ss_hot)
     - row ``floor_off_at_lock`` (the enable's gate at lock, 30 samples, every corner) and ``cp_startup`` in CI
   * - V6
     - PFD path sigma 19.5 ps at tt
     - high
     - wider devices where pulse edges pass; output drivers for steep edges (up, dn 4/8, upb 7/22,
       dnb 4/12 um since commit 5ffb542): the offset's corner spread on the spo bench 65 to 26 ps
     - pfd skew sigma 3.4 ps at tt (30 samples, pfd bench); rows ``pfd_skew``, ``spo_mismatch``, ``spo_lock`` in CI
   * - V7
     - ea_pm 61.3 deg at ff_cold
     - medium
     - the margin is set by the second pole with UP on (only the replica drives rep), not by the
       positive path through the filter. Rz from l = 15 to 20 (commit f5d447f), above 1/gm of the
       replica, puts its zero in the left half-plane: 68.5 deg at ff_cold on the schematic (74.8 to
       81.5 elsewhere), 67.5 to 80.9 deg extracted (CI of 0d8cc18). Gain margin with UP off fell from
       12.4 to 9.8 dB extracted (no row reads it; design notes, Servo margin with UP on)
     - row ``ea_pm`` extracted in CI
   * - V8
     - a failed meas keeps the previous case's value
     - medium
     - ea, spo and pfd benches clear each measure and print a failing figure
     - a copy of the tt ea deck with the 1.3 V cases swept only to 10 kHz printed
       ``pm_on_1.3 = -180`` and ``pm_deg = -180`` after a good 0.9 V case (67.75 deg)
   * - V9
     - cp 3 sigma 3.3% on the schematic against 4% extracted
     - high
     - NMOS units at a larger overdrive and twice the area: 3.26% at ss_cold; PMOS options tried (design notes, UP/DN matching at ss_cold)
     - row ``cp_match_mismatch`` extracted, every corner, both configurations in CI
   * - V10
     - the review table's place and form
     - low
     - this file
     - this file
   * - W1
     - the slow-corner lock is R C1's tail
     - high
     - C1 46 to 40.4 pF: R C1 about 0.45 us at ss_hot
     - row ``lock_time`` at every corner in CI
   * - W2
     - V2's budget spent before the model, faults and extraction
     - medium
     - faults aimed at single-corner rows (``cp_match_tt``, ``lvs``)
     - ``.ci/run``'s core-minutes
   * - W3
     - PMOS area loads vgp and the servo's margin
     - medium
     - area added on the NMOS half only
     - row ``ea_pm`` at ff_cold in CI
   * - W4
     - V2's acceptance rule finer than the lock time's step
     - low
     - integration settings judged by lock time within one cycle, offset within 1 ps, same edge counts
     - design notes, run cost table
   * - W5
     - a floor absorbed by the replica starves the servo
     - high
     - the floor is not in the replica: it is enabled by vc alone
     - rows ``cp_startup``, ``floor_off_at_lock``, ``ea_pm`` in CI

Review of the third part
------------------------

The model, the N controller with its flow, and the datasheet change the architecture, so they were
worked through the same way: concrete cases, each with the run that shows it. X1 to X6 come from
the model's first runs (``signoff sim signoff/hogback.toml model --corner C`` at commit 1c3fef0)
and the offset's diagnosis; the N controller's cases follow from its benches.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - X1
     - the model's pump with UP on alone: the DC sweep settles at 148 uA (the servo pulled by DN
       into rep), and a model using it locks in 1658 ns, 27% short of the transistors' 2283 ns
     - high
     - the model takes UP as I_dn plus the both-on net current (the servo balanced), as the
       transistor loop's slope in acquisition shows (45 to 50 uA); why the loop's servo stays near
       balance is not found (design notes, Servo in acquisition)
     - row ``model_lock_time`` and goal ``model_agreement_pct`` at tt: 1877.1 ns, 17.8%
   * - X2
     - loop_pm at ff_cold 50.8 deg against 50 (KVCO 1.47 GHz/V there)
     - high
     - none beyond the KVCO spread, which stays open (``kvco_spread``); the hand calculation in
       cells/lf.spice gives 51.2 deg
     - row ``loop_pm`` at every corner on the model
   * - X3
     - a table read outside its measured range gives a figure from extrapolation
     - medium
     - the model's tables raise an error outside their range; the bench exits non-zero
     - tests/test_model.py (a table asked outside its range fails, in a lookup and in the lock run)
   * - X4
     - the spur estimate takes the pump's net charge per cycle at the reset edge only; its time
       shape is not modelled, so the estimate at 32 MHz is optimistic
     - low
     - stated as an estimate; a stretch row, which gates nothing
     - row ``ref_spur`` printed (stretch)
   * - X5
     - the cp bench gmin-stepped every DC point: 11 s a mismatch sample, 44 core-minutes in CI
     - medium
     - ``.nodeset`` near the solution and a downward sweep (commit a4b87f9), figures within 5e-5 %
     - rows ``cp_match_tt``, ``cp_match_mismatch`` in CI; run cost below
   * - X6
     - the offset's sigma at ss_cold (28.2 ps over 30 samples) against the 60 ps row with a -14 ps
       mean
     - high
     - not fixed: the PFD's input stages, n1 and n4 and the output chains carry about 16 ps of skew
       in the worst sample, the pump's switches about 8 ps of sigma; two sizings were refused by
       pfd_skew and by the nominal offset (design notes, Offset sigma from the PFD)
     - row ``spo_mismatch`` in CI; signoff/pending

   * - X7
     - from rest there is no fb edge, so the N controller's p must be valid before the divider
       first counts
     - high
     - (the cause found later: the latches' start state, not p; see Z5) rst_n loads N = 28
       asynchronously. In the decks (commit 8b4f74e) the divider still saw
       p = 0000 for 0.9 ns, the bridges' outputs before the logic's first event, and from that
       start the loop at ss_cold locked at 2783.35 ns with its offset unsettled at 4 us (1.27 ps a
       cycle). The controller was taken out of the decks again until the settling at ss_cold has
       margin from any start
     - ``signoff sim signoff/hogback.toml loop --corner tt,ss_hot,ss_cold,ff_cold`` at commit
       d181cfc (design notes, Loop at ss_cold with the controller); then ``nctl_decks`` in signoff/pending, closed by Z5
   * - X8
     - a missing or stale nctl.vvp leaves d_cosim's outputs stuck, and ngspice runs on
     - high
     - the decks built nctl.vvp from source in their run folder and failed (quit 1) unless p held
       the N of the run at its end (commit 8b4f74e)
     - the loop and nsel decks in CI (commit a799d1f on: p checked at t = 0, throughout and at the
       end, and ``live`` high at the end)
   * - X9
     - the XSPICE bridges make ngspice cut trtol from 7 to 1: the loop's cost doubles
     - medium
     - ``xtrtol = 7`` in the loop and nsel decks; a 300 ns loop run gave the same fb edges (within
       20 ps) and vc (within 0.1 mV) in 3.6 min instead of 6.2 (commit 8b4f74e)
     - the loop and nsel decks in CI (commit a799d1f on)
   * - X10
     - d_cosim's Icarus can't be restarted in one ngspice process, so nsel can't run N = 27 and
       N = 29 as two transients
     - medium
     - one run: N = 27 from its preset, the pins changed to 29 at 1.39 us, the run ending at 3 us
       (commit 26a4957: 0 miscounts, 133.7 ppm, 21.5 min at tt)
     - rows ``nsel_counts``, ``nsel_freq`` in CI
   * - X11
     - a glitch on the N pins shorter than an fb period, or an N that changes while running
     - medium
     - two-flop synchronizer, and a new N only when in band and the same on two successive fb
       edges; n_err while out of band
     - row ``logic_bench`` (every N from 0 to 31, 300 changes, 300 glitches, resets while running)
       and the planted fault ``nctl_sync_one_flop``
   * - X12
     - the N controller draws 29.1 uW (16.1 uA) at tt against its block budget of 10 uA, and
       d_cosim draws no supply current, so the loop's power row leaves it out
     - low
     - none yet (clock gating of the decision flops not tried); the power row with it is
       0.93 + 0.03 mW against 1.6
     - flow's power_tt_uw; signoff/pending ``nctl_power``
   * - X13
     - the platform holds tt Liberty only, so the flow's slow and fast corners come from the kit:
       ss 100 C 1.60 V and ff -40 C 1.95 V, the nearest to 85 C 1.62 V and -40 C 1.98 V
     - low
     - the fast corner's hold slack is slightly optimistic at 1.95 V; both corners derated 5%
     - rows ``flow_routed``, ``flow_slack_slow``, ``flow_slack_fast``
   * - X14
     - the cp bench's nodesets let the DC sweep settle on the unstable balance of a servo with its
       inputs swapped: a perfect match is read and the planted fault ea_inputs_swapped is missed
       (CI run of commit 1c68b79: signoff's faults check failed)
     - high
     - the nominal run kicks the servo at vc = 0.9 V and fails mismatch_pct unless its current
       returns within 1% of I_dn (it moves by at most 0.0033% at the four corners, about 30% with
       the fault)
     - fault ``ea_inputs_swapped`` caught by ``cp_match_tt`` (CI); design notes, cp bench

Review of the corners and the drawn core
----------------------------------------

Held on commit 0bbe513. The pass after it took the spo bench against the loop, the offset under
mismatch on the drawn core, the CI cost and the servo's margin (Y1, Y5, Y10, Z3, V7; rows updated below). The pass
before it took the loop's settling, the N controller in the decks, the
lock-up at the rail, the ea bench's operating points and the README's commands (Y2, Y6, Y7, Y8,
Y9, Z1, Z2, Z4, Z5). The offset under mismatch, the spo bench against the loop, the CI budget and
the model's agreement (Y1, Y3, Y4, Y5, Y10, Z3) were left to the next passes. Loop figures are with cp and ea extracted and the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Y1
     - offset under mismatch on the drawn core: -98.7 to +70.5 ps at ss_cold (sigma 28.2 ps); pd,
       nd and nr carry 58, 125 and 92 fF of wiring
     - high
     - contribution table at ss_cold (design notes): the 1/0.15 um NMOS of the DN and replica paths
       carry 24 of 26.3 ps (the kit draws 23 to 29 mV of threshold sigma for them). Those NMOS at
       2/0.5 um (commit e9ec89e) and the drain wiring redrawn (Z3). Extracted, mended bench (Y10),
       commit c8320e3: sigma 5.0, 7.7, 9.85 and 4.07 ps, without mismatch +4.35, +5.49, -4.52 and
       +7.48 ps (tt, ss_hot, ss_cold, ff_cold); worst mean +- 3 sigma -32.7 to +30.6 ps (ss_cold).
       CI of 0d8cc18 (squared-sine ref, Rz l = 20): sigma 4.93, 7.68, 9.74, 4.06 ps, worst -32.0 ps
     - row ``spo_mismatch`` at every corner in CI
   * - Y2
     - the phase still settles at 4 us at the slow corners: ss_hot drifts 0.93 ps a cycle against the
       1 ps bound; N = 29 at ss_cold unsettled
     - high
     - R C1 from 0.46 to 0.34 us at ss_hot (R 8.7 to 7.1 kOhm, C1 40.4 to 36.6 pF) and b from 25 to
       34 (commit 05eadcd); the measurement prints ``spo_drift_ps``. With the N controller in:
       lock 1877.1, 2314.6, 2314.6 and 1564.6 ns, offset +10.8, +7.6, +6.7 and +11.3 ps, drift
       0.017, 0.084, 0.128 and 0.011 ps a cycle (tt, ss_hot, ss_cold, ff_cold; commit 5363ed8)
     - rows ``spo_settled`` (<= 0.25), ``lock_time``, ``spo_lock`` at every corner in CI; tests
       ``test_drift_of_a_known_tail_in_both_directions``; ``make ratios`` (design notes)
   * - Y3
     - the model's spur is 50 dB optimistic (-94 to -111 dBc against about -58 from the records)
     - medium
     - taken with T9: the model's spur from the pump's current over one cycle, and the loop bench's
       own spur beside it
     - rows ``ref_spur`` and ``spur_transistors`` (stretch)
   * - Y4
     - the model's lock time is 12 to 18% fast at every corner
     - medium
     - taken with T2: the servo's lag, the cycle charge and the deck's start in the model, and the
       bias block that keeps the pump's kicks off the VCO's bias; the model is 17.7% fast at tt and
       within 9.6% at the other corners (CI of 70f3bf8)
     - goal ``model_agreement_pct`` in CI; signoff/pending ``model_corners``
   * - Y5
     - CI 253 core-minutes; the loop's 60-minute time-out against 56 min seen at ff_cold
     - medium
     - the divider's start was the solver's choice, so every setting moved the lock; the decks now
       set one divider state and start the ring at t = 0, ref is a squared sine without
       breakpoints, and the loop and nsel run Gear at reltol 1e-3 with a 15 ps bound, accepted at
       every corner by the same lock cycle and spo_ps within 0.82 ps (commit 6fba151; design notes,
       Step bound and integration rule). divmax in two runs (commit 1e6750f). CI of 0d8cc18: 153.6 core-minutes,
       1940 s on 8 cores, the loop 16 to 18 min a corner; time-outs 50 min (loop) and 40 (nsel).
       Within the ceiling of 200, 3.6 over the target of 150
     - ``.ci/run``'s printed cost; signoff/pending ``ci_budget``
   * - Y6
     - ss, -40 C, passives low, 1.62 V: the chain miscounts with the VCO at vdda (1352 MHz), and a
       loop started at vc = vdda stays at the rail
     - high
     - the failing edge is cell 2's mo reaching cell 1's latch M after it closes (650 ps after c1).
       div23s's slave drives q straight from the master and its mo NOR, latch M and co inverter
       are widened; div23t's latch M and co widened (commit 86ba4fb). The chain's limit at that
       crossing rose from 1288 to 2128 MHz, and the VCO's top is at most 0.64 of the limit at every
       corner and crossing. Started at vc = vdda at that crossing, the loop locks in 1689.6 ns
     - row ``divmax`` at every corner in CI and at the five crossings; benches/divchain.sp (the
       chain's limit); ``make rail`` at commit c1054cc (design notes)
   * - Y7
     - one case of the ea bench (ff_cold, UP on at 0.5 V) converged only by the transient
       fallback, at vc = 0.35 V with the filter still charging: 74.9 deg where the settled point
       reads 67.5
     - low
     - nodesets from the settled solutions at the four corners; each case checks that its
       operating point is a DC solution and fails a servo whose T(0) is below -1 (commits 6fb20d5,
       9033c45)
     - row ``ea_pm`` in CI; fault ``ea_inputs_swapped``
   * - Y8
     - the review table said the model was not built (R4)
     - low
     - R4 brought up to date; T1 to T10 added with this file's other rows kept current
     - this file
   * - Y9
     - ``make loop`` on a fresh clone stops at once (no layout, no build/, no install step)
     - medium
     - ``make deps`` installs the Python packages and ``.ci/run`` uses it; ``loop``, ``sim``,
       ``model``, ``signoff``, ``crossings`` and ``plots`` build the layout first; recipes run with
       pipefail
     - ``make test`` (40 passed) and ``make loop`` (1877.1 ns, exit 0) on a fresh clone of commit
       bfedce6 with an empty HOME
   * - Y10
     - the spo bench reads ss_cold 20 ps low against the loop's settled offset
     - high
     - the pump carries state from cycle to cycle (nd1 and the floor's nf2 recover over several
       periods) and fb's edge is div23t's, not a fixed ramp. The bench's fb comes from a copy of
       div23t's output path and each charge run covers four reference cycles, Gear (commit
       61c5a7f). Bench against loop without mismatch (loop records of the CI run of 3ec2760):
       +9.82/+10.81, +5.74/+7.58, +5.03/+6.72, +11.48/+11.35 ps, within 1.9 ps at every corner. The
       secant run lengthened after 9 of 120 samples found no lock voltage (commit c8320e3). With the
       redrawn core and the 2/0.5 um switches: loop (CI) +5.99, +7.59, -2.32, +7.87 ps against the
       bench's +4.35, +5.49, -4.52, +7.48 (signoff sim at c8320e3), within 2.2 ps. With the squared
       sine in both decks and Rz at l = 20: loop (CI of 0d8cc18) +4.87, +6.55, -3.59, +8.34 ps
       against the bench's +4.44, +5.58, -4.00, +7.20 (signoff sim at 6fba151), within 1.14 ps
     - row ``spo_mismatch`` in CI; design notes, the spo bench against the loop
   * - Z1
     - more loop gain slows the phase tail
     - high
     - the tail cut by R C1, not by gain (Y2)
     - row ``spo_settled``
   * - Z2
     - an fc floor with a 1.5x spread breaks the margin at ff_cold and at ff, -40 C, passives high,
       1.98 V
     - high
     - no fc floor: R lowered so that ff_cold's fc falls from 2.9 to 2.5 MHz. loop_pm 56.3, 58.3,
       58.4 and 52.6 deg at the four corners; at the crossings 50.6 (ss, -40 C, passives low,
       1.62 V) to 56.1 deg, 56.1 at ff, -40 C, passives high, 1.98 V
     - row ``loop_pm`` in CI; the model in ``make crossings``
   * - Z3
     - nd's wiring is mostly the DN array's own strap
     - high
     - the NMOS units stand as 21 columns about shared drains, one strap a drain net, the DN
       switches against the bank, the UP switches against the PMOS row (commits 1305a45, 4399a83):
       extracted wiring pd 58.2 to 18.9 fF, nd 125.5 to 23.3, nr 92.4 to 18.9. cp_match_mismatch
       at ss_cold then read 3.90% (3.08 before; the draws are reordered, not settled)
     - rows ``spo_mismatch``, ``cp_match_mismatch`` in CI; fault ``up_unit_as_dummy``
   * - Z4
     - the cells' sweeps overstate the chain's limit: with the real ck and cell 2's feedback the old
       chain failed at 1288 MHz at ss_cold, a margin of 3% in CI
     - high
     - the chain characterized by benches/divchain.sp and mended (Y6)
     - row ``divmax``; ``signoff sim crossings/crossings.toml divchain``
   * - Z5
     - the N controller's start moved the lock times by 6 to 7%
     - high
     - p3 and p2 leave tb/nctl_cosim.sv inverted into bridges that map logic 0 to vddd, so the
       divider sees p = 1100 from the operating point on (commit a799d1f); the loop deck fails
       unless p reads 1100 at t = 0 and throughout. p = 0000 was not what moved the lock: the
       latches' operating point starts the PFD with DN high with the bridges and UP high without
       them, and at ss_cold the old filter settled only from UP high. With the new filter the
       DN-high start settles (0.128 ps a cycle); the UP-high start was not run again. The model
       starts at N = 28 as before
     - ``loop`` at every corner in CI (lock, offset, drift); ``nsel`` at tt

Review of the settled loop and the offset on the drawn core
-----------------------------------------------------------

Held on commit 8a92cff. The pass after it took the model's agreement, the transistors' spur and
the repairs (T1 to T10, Y3, Y4, Y8). "This change" is the working tree of that pass, run with
``signoff sim`` before its CI. A second pass (commits aa9eda1 to 70f3bf8) found the rest of T2's
gap in the circuit and took up T10 again; its figures are from the CI runs of 8a00d75 and
70f3bf8.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - the divider and the PFD start where the deck's ``.ic`` puts them; other starts at ss_cold
       lock in 2158 to 2346 ns against 2252
     - low
     - the start lives in benches/start.inc, whose comment says it is one of the states the circuit
       can wake in; ``make starts`` runs the loop at ss_cold with the divider complemented, with
       that and DN latched high, and with UP latched high; the model starts from the deck's first
       fb edge, which its own start run reads (24.96 ns at tt)
     - ``make starts`` (record in the design notes, "Loop from other start states"); the model's
       ``first_fb_ns``
   * - T2
     - the model locks 29% fast at tt: it knows neither the servo's input lag nor the pump's
       charge a cycle against phase
     - high
     - the model takes the servo's lag (UP against the amplifier's filtered vc, and that filter's
       pole from an AC run), the cycle charge from transistor sweeps at the lock voltage (+-40 ps
       to +-12 ns) and with the servo's input held at 0.35 and 0.65 V, and the deck's start. A
       servo that tracks vc was tried on the schematic and not taken (design notes, Servo input
       pole above the loop's bandwidth). The gap at tt fell from 29.2% to 23.5%. The rest was in
       the circuit: the pump's mirrors and the VCO's offset current shared one diode node, which
       the pump's switching lifted by up to 35 mV in acquisition, so the VCO ran up to 15% above
       its f(vc). The bias block (cells/bias.spice) gives the pin's diode to the VCO alone and the
       pump a PMOS copy into its own diode; the transistors lock in 1939.6, 2283.35, 2314.6 and
       1502.1 ns (tt, ss_hot, ss_cold, ff_cold) and the model in 1595.85, 2064.6, 2533.35 and
       1377.1 ns: 17.7% at tt (goal met), within 9.6% at the other three (design notes, ibias
       lifted in acquisition). Within 10% at tt is not reached
     - goal ``model_agreement_pct`` in CI (17.7%, CI of 8a00d75 and of 70f3bf8, where hogback
       ended SIGNOFF PASS); signoff/pending
       ``model_corners``; the datasheet's table of the model against transistors
   * - T3
     - the servo's gain margin with UP off fell to 9.8 dB extracted, and no row read it
     - medium
     - the ea bench prints each case's gain margin; Rz at l = 16 and Cc 4.05 pF give 11.89 to
       12.32 dB and 68.5 to 81.6 deg extracted at the four corners (design notes, Servo gain margin)
     - row ``ea_gm`` (>= 10 dB) at every corner in CI
   * - T4
     - nf2, between the floor switch and its enable, is pumped to 1.73 V at ss_cold (vdda 1.62 V)
     - low
     - the floor switch's gate follows upb only while the floor is enabled and is held at vdda
       otherwise, with a keeper on nf2; nf2 stays within 11 mV of vdda (spo without mismatch)
     - row ``floor_nf2`` (spo bench, 30 samples at every corner, mean + 3 sigma <= 0.05 V)
   * - T5
     - docs/design-notes.md had grown to a 1,679-line log
     - medium
     - one short note a design failure with its run; the history stays in git
     - the file
   * - T6
     - the datasheet was a compliance table
     - medium
     - performance as Min, Typ and Max with conditions, source and limit, every row's status, and
       a table of the model against the transistors at every corner (hogback/datasheet.py)
     - docs/datasheet.md, generated from the CI run named there; tests/test_datasheet.py
   * - T7
     - the reference, the divider's start and the N decode written out in three decks
     - low
     - benches/refclock.inc (the squared-sine reference), benches/start.inc (the N pins and the
       start) and benches/fbdrive.inc (fb's driver, shared by the spo bench and the model)
     - the decks; the loop in CI
   * - T8
     - two pending rows were untrue (a 'tool:' row whose label is right, and a note outside the
       project)
     - low
     - both removed
     - signoff/pending
   * - T9
     - the model's spur is 21 to 29 dB optimistic (-82 dBc against -53 to -62 from the records)
     - medium
     - the loop bench prints the transistors' spur from out's edge times over its last 0.5 us
       (known-answer tests with planted tones of both signs, a truncated record fails); the
       model's spur comes from the first harmonic of the pump's current over one cycle at the lock
       offset, from its cycle-charge sweep. At tt -59.7 dBc (model) against -59.5 dBc (loop), and
       within 2.5 dB at every corner (CI of 8a00d75; -60.5 and within 3.1 dB before the bias
       block, CI of aeff0ec)
     - rows ``ref_spur`` and ``spur_transistors`` (stretch) at every corner in CI; the datasheet
   * - T10
     - the same tree cost 275.7 core-minutes and 60 min on the review's machine
     - medium
     - the model's fault is aimed at the filter's own row (lf_rc1) so the model runs once; its
       VCO sweep runs one ring at a time (82 to 17 s at tt); spo's lock-voltage runs are shorter
       and its charge runs at a 200 ps bound. CI of 8a00d75: 205.3 core-minutes in 2464 s; CI of
       70f3bf8 (signoff on four cores): 248.5 in 4612 s, every bench about a fifth slower on this
       shared machine, and no CPU saved by fewer runs side by side (design notes, CI over its
       ceiling); CI of 3b8513d, all cores again: 243.9 in 2758 s. Over the ceiling of 200 and the
       target of 150: not met
     - ``.ci/run``'s printed cost; signoff/pending ``ci_budget``
   * - I27
     - the lock rows' start and ``ea_gm``'s "UP on" claimed more than their benches
     - low
     - the text names the loop deck's start and both switch states
     - docs/datasheet.md, README, ``ea_gm``'s text

Run cost
--------

One-thread time of each bench run (V2). ``signoff sim`` at commit 0c672a4 unless named; the loop
from the design notes' run-cost table. Counts are those of ``signoff run``: every corner of a row,
30 samples at four corners for a mismatch row, four temperature-supply pairs a corner for ``vco``.

.. list-table::
   :header-rows: 1
   :widths: 14 30 16 40

   * - bench
     - one run
     - runs in CI
     - note
   * - loop
     - about 27 min (27.2 min user at tt, first circuit)
     - 4
     - target 10 min not met: 3.5 Newton iterations on each of about 440,000 points, 70% in the
       devices' load; device bypass gave wrong answers (design notes, Device bypass; Loop run time)
   * - nsel
     - 20.8 min user for both runs (2 x 1.5 us, tt)
     - 1
     -
   * - spo
     - 26 s a sample with 8-period frequency runs (ss_hot, commit 0c672a4), 38 s at 6746078;
       the CI run's figure is in the README
     - 4 + 120
     - VCO off for the charge runs; 8-period frequency runs refused (design notes, Ring running through spo's charge runs)
   * - cp
     - 8.8 s a sample, 17 s nominal (ss_hot; about 20 s at commit 6746078)
     - 2 x (4 + 120)
     - samples skip the start-up sweep (design notes, cp bench solved by gmin stepping)
   * - vco
     - 68 s a temperature-supply pair (tt)
     - 16
     -
   * - divmax
     - 118 s (tt)
     - 4
     -
   * - pfd
     - 56 s (tt)
     - 4
     -
   * - ea
     - 21 s with the extraction of cp and ea (tt)
     - 4
     -

In the CI run of commit e4be845 (8 cores, eight runs side by side, 3929 s, 330.3 core-minutes)
the benches took, summed over their runs: loop 143 min (about 36 min a corner), spo 71 (35 s a
sample), cp 44 (both configurations), nsel 29, vco 28, divmax 9, pfd 4, ea 1. Open in
signoff/pending (``ci_budget``).

In the CI run of commit 06fbe0d (8 cores, 3007 s, 253.1 core-minutes, exit 0) the benches took,
summed over their runs as ``.ci/run`` prints them: loop 125.4 min, spo 54.3, nsel 21.5, cp 9.6
and 8.3 (cpcore), model 8.1, divmax 7.9, vco 3.8, pfd 2.3, flow 1.3, ea 1.1; faults 4.5. The cuts
of this pass (X5 and design notes, Benches solved by gmin stepping) took 77 core-minutes off; the model, the flow and
their faults added about 14. Still open (``ci_budget``).

Crossings
---------

Each block's short bench once, outside CI, at the crossings that the specification's ranges allow
(``make crossings`` on the circuit of commit 54a789f, cp and ea extracted; the vco rows at both ends
of supply and temperature as in CI). The spo, pfd and cp benches ran again at commit 5ffb542
(``signoff sim crossings/crossings.toml spo pfd cp``); cp read as before. Failures are listed
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - bench, figure
     - ss, -40 C, res/cap low, 1.62 V
     - ff, 85 C, res/cap low, 1.62 V
     - sf, 27 C, 1.62 V
     - fs, 27 C, 1.62 V
     - ff, -40 C, res/cap high, 1.98 V
   * - cp mismatch_pct, i_up_min_ua
     - 0.001 %, 45.7 uA
     - 0.49 %, 48.5 uA
     - 0.017 %, 47.3 uA
     - 0.24 %, 48.8 uA
     - 0.001 %, 47.9 uA
   * - ea pm_deg
     - 70.1
     - no crossover at vc = 1.3 V, switches on (peak loop gain 0.47, commit 0c672a4); 58.7 at 0.9 V
     - 72.3
     - 64.1 (commit 0c672a4, last fall through unity gain; no crossover with the first-fall rule)
     - 75.1
   * - vco f(0.5 V) max, f(1.3 V) min, lock voltage
     - 695, 1120 MHz, 0.79 to 0.91 V
     - 655, 1289 MHz, 0.79 to 0.84 V
     - 778, 1247 MHz, 0.69 to 0.77 V
     - 573, 1051 MHz, 0.96 to 1.03 V
     - 654, 1183 MHz, 0.84 to 0.91 V
   * - divmax miscounts
     - 8 (VCO at vdda 1352 MHz): the chain misses
     - 0
     - 0
     - 0
     - 0
   * - spo spo_ps (no mismatch); commit 5ffb542 (PFD drivers for steep edges)
     - -29.4; -14.5
     - +35.3; +29.3
     - -0.1; +15.2
     - +36.2; +12.7
     - +19.4; +12.5
   * - pfd reset_ps, skew_ps
     - 405, 4.4; 426, 8.0 (5ffb542)
     - 299, 1.2; 303, 2.5
     - 346, -0.8; 363, 2.1
     - 339, 5.1; 342, 6.8
     - 214, -5.3; 218, -3.6
