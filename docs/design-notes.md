# Design notes: failures met, their causes and fixes

Each entry: what failed, in which run, why, and what changed. Figures are from the schematic
(`signoff sim signoff/hogback.toml BENCH --corner CORNER`) unless said otherwise.

## pfd

1. **Reset pulse 570 ps at tt** (first cut, `signoff sim ... pfd --corner tt`). The reset-delay
   chain used four inverters with L = 0.3 um. At ss the pulse would exceed the 500 ps that the
   offset budget allows (R2, R12). Fix: minimum-length inverters; 290 ps at tt.
2. **UP/DN skew 19 ps at tt with the pins' 50% points aligned** (first cut). A single 1/2 um input
   inverter turned the difference between ref's 200 ps edge and fb's 60 ps edge into 14 ps between
   refi and fbi (the delay of a gate grows with its input's transition time), and the core added
   about 4 ps. A larger first stage alone made it worse (its threshold sat above mid-supply).
   Fix: three-stage input, the first wide and lightly loaded with its threshold a little below
   mid-supply (NMOS 3 um, PMOS 4 um): 7.5 ps at tt. The bench also had fb's 50% point 70 ps early
   (a 60 ps edge against a 200 ps one from the same start time); fixed by aligning 50% points.

## vco

Runs: `signoff sim signoff/hogback.toml vco --corner CORNER` (each corner at both supplies and
temperatures) and scratch sweeps of the same cell; schematic.

1. **pfet_01v8 as the ring PMOS.** At a fixed current, f fell 15 to 30% at ss, -40 C, 1.62 V: the
   high-threshold PMOS in series with its starving device lacked drive (R15). Fix: pfet_01v8_lvt
   in the ring at l = 0.35 um (l = 0.15 has no lvt model bin: "could not find a valid modelname").
2. **Starving devices 1:1 with the bias diodes** limited the ring current. Fix: starving devices at
   twice the diodes, the reference branches at half the ring current (saves power).
3. **A limiter in the offset-current path** (NMOS, w/l = 1/2, gate at vdda) dropped 0.33 V and held
   the V-to-I device off up to vc = 0.9 V. Fix: no limiter in that path.
4. **PMOS current limiter** (lvt, gate at vss): its limit moves 4 to 6 times from ff_cold at 1.98 V
   to ss at 1.62 V; every size that cut f(vdda) at ff_cold cut f(1.3 V) at ss to 520 to 910 MHz.
   Dropped.
5. **NMOS limiter under the degeneration resistor** (gate at vdda) saturates softly: it lowered
   f(1.3 V) at ss_hot, 1.62 V by 24%, as much as f(vdda) at ff_cold (22%). Dropped. Open (R3): any
   transistor-set limit spreads 2.5 to 3 times over process and supply while the band allows 1.6;
   f(vdda) is 2345 MHz at ff_cold, 1.98 V, and the divider chain must follow it (`divmax`).
6. **Offset current I0 = V(vbp)/R0 too large** in the first cut: f(0.5 V) was 1504 MHz at 1.62 V
   and 2120 MHz at 1.98 V. Fix: lvt ring and R0 of 240 squares: 646 and 729 MHz at ff, 85 C.

7. **KVCO spread x2 at fixed vc, lock point following vdda** (V4; review of the landed circuit).
   I0 = V(vbp)/R0 moved f(0.5 V) about 100 MHz from 1.62 to 1.98 V. Fix: I0 is a mirror of the
   pump's ibias diode (gate on ibias through the new port nb; 6 units w = 4, l = 10 since the
   pump's unit changed), 15 uA
   whatever vdda; Rs 55 squares (46 gave 1.11 GHz/V at tt, 1.8 V). The bench now finds the lock
   voltage (f = 896 MHz, linear between copies 0.1 V apart) and KVCO there: lock 0.79 to 0.99 V,
   f(vdda) 2199 MHz at ff_cold 1.98 V (was 2345), 330 uA at tt.
8. **KVCO at the lock point still spreads 2.55x** (0.58 GHz/V at ss, 85 C, 1.62 V to 1.47 GHz/V
   at ff, -40 C, 1.98 V; limit of the brief 1.5x). Cause: the ring, not the V-to-I. With an ideal
   I_ref (scratch sweep, 12 ends), the ring's slope df/dI_ref at 896 MHz is 17 to 36 MHz/uA
   (2.1x): higher at 1.98 V (charge shared from the starving devices' drains) and at -40 C, and
   f(I_ref) is sublinear. The V-to-I's gain at lock spreads only 1.2x (Rs corners, ss against ff).
   Tried in scratch sweeps, none enough: ring switches at 4/2 um (PMOS/NMOS): 1.75x, lock
   current 35 to 49 uA; 6/3 um: 1.72x at 49 to 73 uA; an ideal 1.4 V ring supply: 1.84x (the
   supply part goes, 13.6 to 24.9 MHz/uA over temperature and process stays); starving devices at
   l = 1: their larger drains share so much charge that f hardly follows I_ref at 1.98 V;
   starving devices next to the output instead of the rails: 200 to 400 MHz, too slow. Open: the
   ring needs a slope that holds over temperature as well as supply.

## cp and ea (the pump core)

Runs: `signoff sim signoff/hogback.toml cp|ea --corner CORNER`, schematic.

1. **Compensation capacitor inside the EA, from its output to its own non-inverting input.** That
   is a positive local loop that bypasses the break: Tian's loop gain had a right-half-plane pole
   and the margins read 330 to 424 deg, meaningless. Fix: Cc with its nulling resistor moved into
   cp, across the replica PMOS from rep to vgp (R11).
2. **PM of -22 to 39 deg with UP on.** The path vgp -> UP source -> loop filter -> the EA's
   inverting input opposes the replica path; their ratio at crossover is about 0.7. Fix: the EA's
   vc input is low-passed at about 0.5 MHz (res_high_po about 100 kOhm, MIM 3.2 pF): 68 to 72 deg
   at tt.
3. **Start-up floor 39.4 uA at ss_cold** (limit 40): a pfet_01v8 enable next to vc, gate at 0 V,
   ate the 1.62 V headroom. Fix: an NMOS enable.
4. **An lvt PMOS enable leaked 0.85 uA (1.7% mismatch)**: its gate (det) sits only 0.2 V below
   vdda. Fix: an inverter squares det up and drives the NMOS enable.
5. **DC sweeps slow under signoff's start-up file** (`ngbehavior=hsa`): each point of this servo
   needs gmin stepping, 0.15 s a point (181 points, 27 s). Fix: two coarse grids (0 to 0.5 V by
   25 mV, then by 50 mV to vdda), 8.5 s a run.
6. **Pump gain at lock 20 uA-equivalent against 50** (`signoff sim ... spo --corner tt`: the
   net charge per cycle against the phase offset had a slope of 20 uA). The first cut steered
   each source's off current into rep only while *both* UP and DN were off. While one side was on
   alone, the other source's drain had no path: it kept drawing (or pushing) its current from its
   own capacitance for the whole window and took that charge back from vc when it switched on,
   cancelling most of the window's charge. Fix: each source steers on its own command alone (UP
   into rep whenever up = 0, DN whenever dn = 0); the second switch of each steering path is an
   always-on dummy so the drop still matches. Slope now 53 uA. The cp bench's UP-alone copy then
   saw DN's steered current in rep (UP read 149 uA); the bench now measures I_up - I_dn with both
   switches on, as in the reset pulse, and I_dn with DN alone.

## loop (whole synthesizer)

1. **Run time.** 200 ns of the loop deck took 87 s on one thread at tt with reltol = 1e-4 (about
   440 MOSFETs, 10 ps steps): 4 us is about 27 to 29 minutes a corner, against the 15 minutes
   booked (R10). With ngspice's default reltol (1e-3) it ran at 38 s per 200 ns but stopped with
   "timestep too small" in the pump's start-up detector at 111 ns; 5e-4 stopped at 49 ns. The
   deck keeps reltol = 1e-4; the time is recorded in docs/review.md and the budget is missed.

## div23t and div23s (the divider chain)

Runs: `signoff sim signoff/hogback.toml divmax --corner CORNER` and scratch fmax sweeps (a pulse
source through an inverter buffer, the next cell as load), schematic.

1. **TSPC stages 2 and 3 at 0.84 um** gave 2.3 GHz in /3 at ss_hot, too little margin over the
   1.4 GHz that fVCO(vdda)/0.8 asks there (R3). Fix: stages 2 and 3 at 1.5 um, the q inverter
   0.65/1: 3.0 GHz.
2. **A wider TSPC input PMOS (1.2 to 2 um)** did not move fmax at ss_hot or ss_cold; it only loaded
   ci. Reverted.
3. **fb's edge 180 ps** from a minimum NOR (and from a 2/1 inverter) into the PFD's input stage and
   15 fF of wire. Fix: NAND and a 4/2 inverter: 100 ps (10 to 90%).
4. **A scratch chain deck with a 2 ps maximum step** ran over 10 minutes for five values of N; a
   10 to 20 ps step is enough to count edges.
5. **ngspice vectors made with `let` go with their plot** (lost at the next run): totals that span
   runs are kept in the `const` plot or passed as strings.

## pfd at the corners

3. **UP/DN skew 19.7 ps at ss_cold, 16 ps at ss_hot** (`signoff sim ... pfd --corner ss_cold`;
   limit of the plan 10 ps). Traced edge by edge at ss_cold: pins aligned to 1 ps, refi/fbi 9.7 ps
   apart (the input stages' slope sensitivity, larger at ss), the core adds nothing, and the output
   stages added 11 ps: the pump loads upb with about 16 fF and up, dn, dnb with about 5 fF each.
   Fix so far: 2/4 um output drivers: 15.5 ps at ss_cold, 5.1 ps at tt, -0.4 ps at ff_cold
   (scratch run of the same decks). Resizing the first input stage (3/3 to 6/8 um) moved ss_cold
   by less than 4 ps. Still open: the input stages' ~10 ps at ss (signoff/pending).
2. **"Timestep too small" at ss_hot** (`signoff sim ... loop --corner ss_hot`, 19 s into the run):
   at 48.875 ns, the breakpoint where the reference's falling edge starts, with vc, rep and the
   pump's source drains within a few mV of 0 V (the loop just out of rest). A filter capacitor on
   the start-up detector moved the trouble to the replica's drain; gmin = 1e-11 and rshunt = 1e12
   did not help; Gear integration did (150 ns scratch runs of the same deck). The loop and nsel
   decks use `.option method=gear`; the tt lock of 2252 ns above was with the trapezoidal rule.

## spo_mismatch at tt

1. **3 sigma of the offset under mismatch 62.8 ps at tt** (`signoff sim ... spo --corner tt -j 4`,
   30 samples: mean 4.4 ps, sigma 19.5 ps; limit +-60 ps). The pump's own spread (sigma of
   I_up - I_dn about 1.1% over a ~300 ps reset) accounts for about 3 ps of sigma; the rest is the
   PFD's ref and fb paths (three input inverters, the input NANDs and three output stages per
   side, mostly 0.65 to 1 um devices at L = 0.15 um), which the offset now includes since it is
   measured at the pins (second review, case 2). Tried: every PFD inverter after the first input
   stage and every NAND2/NAND3 twice as wide. The reset pulse grew to 350 ps at tt and 505 ps at
   ss_hot; with two reset inverters instead of four the PFD held DN for a whole cycle at ss_cold
   (the reset no longer outlasted the slower latch). Reverted; the row stays pending.
2. **spo_mismatch -271 to +217 ps at ss_hot** (`signoff sim ... spo --corner ss_hot -j 3`, 30
   samples). 26 samples lie within -27 to +33 ps; four (14, 17, 20, 23) read -149 to -273 ps with a
   charge of 17 to 32 fC at zero offset and a charge slope of about 100 uA instead of 50. In those
   samples the pump's start-up detector trips at lock: it enables the fixed 50 uA floor when the
   servo's UP current seems below 45 uA, only 10% under the 50 uA pump, and its one-unit PMOS
   against 0.9 NMOS unit has less margin than that under mismatch at ss_hot. The floor is not in
   the replica, so the servo cannot correct it. Not mended yet (signoff/pending): the threshold
   cannot simply move down, since below it I_up must still be >= 40 uA (R1); a floor mirrored in the
   replica branch (so the servo absorbs it) is the candidate fix.

## CI

1. **The loop at ff_cold ran out of its 40 minutes** in the CI run of commit c19df4d (eight runs
   side by side; 32 minutes alone), so `lock_time` and `spo_lock` printed no figure there. Both
   rows were pending already. Not mended: the loop deck's cost (about 440 MOSFETs at 10 ps steps)
   is the next issue's, with the CI budget (62 minutes against 45).

## pfd: sizing for matching and skew at ss

Runs: `signoff sim signoff/hogback.toml pfd --corner tt,ss_hot,ss_cold,ff_cold -j 2` and scratch
runs of the same circuit (edge times of every core node, 20 to 30 mismatch samples at tt).

1. **Where the mismatch was** (30 samples, tt, sigma of the UP/DN skew 6.6 ps): input stages
   2.1 ps, n1/n4 2.3, the n8/n9 NMOS stacks 3.9, the output stages 4.4 (in quadrature). Fix:
   wider devices only where a pulse edge passes (n1's PMOS on refi, n8/n9's NMOS stack and PMOS on
   rd, the first two output inverters), minimum latches and a smaller reset NAND4 to stay inside
   20 uA: sigma 3.4 ps (mean -0.2) at tt, 6.2 ps at ss_cold, 19.2 uA
   (`signoff sim ... pfd --corner tt --samples 30 -j 2`). The time upb is low less the time dn is
   high (wdiff_ps, the PFD's share of the offset) has a sigma of 5.5 ps at tt (8.8 before).
2. **UP/DN skew 15.5 ps at ss_cold**: about 7 ps came from the output stages, because up drives two
   2 um PMOS switches and dn two 1 um NMOS switches. Fix: dummy gates so that up and dn carry the same
   devices: 7.0 ps at ss_cold, -0.3 at tt, -4.2 at ff_cold. The input stages' 9.7 ps at ss_cold
   (refi against fbi) stays: the first stage's PMOS from 4 to 3.5 um moved it by 0.1 ps.
3. **Wider n8/n9 PMOS on rd lengthened the reset** to 328 ps at tt and 463 ps at ss_cold (a minimum
   last inverter in the chain drives rd). Fix: last reset inverter 1.3/2.6 um: 285 and 410 ps.
4. **A 1.3/2.6 um pass gate on ub** (to bring upb's end edge forward) loaded ub more than db: 8 ps
   between ub and db, skew 23 ps at ss_cold. Reverted; ub and db must carry the same load.
5. **Two of 30 mismatch samples at tt read a skew of -31250 ps** (`signoff sim ... pfd --corner tt
   --samples 30`): the bench counted edges from 0 (rise=2), and in those samples the core's latch
   started with dn high, so dn's count slipped a cycle. Fix: the bench takes each edge after a time
   (td = 36 ns, 34 ns with fb leading), and presets each measure to a failing value. The same
   samples then read ref_lead_ps = -30258: starting with DN set, the first ref edge only cleared
   it and each later fb edge set DN for a whole cycle (the detector one cycle out, as it may be
   before a loop pulls in). Fix: the bench starts the core idle (.ic a = d = 0). benches/spo.sp
   feeds the same pulses from the same rest and may carry the same hazard.
6. **upb's end edge was late.** upb is low 16 ps longer than dn is high at tt and 41 ps at
   ss_cold (bench figure wdiff_ps; 8 and 24 ps before this change): upb's path (pass gate, two
   inverters, the 16 fF of the UP and floor switches) is slower than dn's on the reset edge.
   Fix: upb's driver 1.25/8 um instead of 3/6. The PMOS switch turns off only as upb nears vdda,
   so a strong pull-up and a weak pull-down match the UP switch's on-time to the DN switch's.
   Read on the spo bench without mismatch (`signoff sim ... spo --corner C --samples 0`): with
   3/6 um the offset was -19 (tt), -28 (ss_hot), -38 (ss_cold) and -10 ps (ff_cold); 2/8, 1.5/8,
   1/8, 1/10 and 0.8/8 um moved tt from -9 to +29 ps and ss_cold from -28 to +14 ps; 1.25/8 um
   gives +6.1, +6.1, -11.7 and +8.7 ps.

## cp and ea layout

layout/cpcore.py (`make layout`): rows of unit devices, each row with a metal-2 channel above for
gates and one below for sources and drains, metal-3 spines at the left edge for nets that span
rows and for the labelled ports. cp: the NMOS units (w = 4, l = 10: 20 DN, 10 replica, 4 ibias
diode, 2 bias) in four rows of nine, the lower two the upper two turned through 180 degrees, a
dummy at each row end; one PMOS row for UP and replica PMOS (symmetric, one n-well); switch
stacks, bias and the vc-sensed start-up rows between, Rref as 5 segments of w = 0.5, l = 24.6.
ea: the input pairs ABBA (each w = 10 as two units of 5), Rf as 9 straight segments of w = 0.5,
l = 17 in series. Runs: `signoff run signoff/cpcore.toml --only drc,lvs,pex`.

1. **li.5 at poly contacts** (first run): a 1 um gate head got three contacts, 0.075 um from the
   li edge. Fix: count head contacts on the head width less 0.16.
2. **licon.9 + psdm.5a**: PMOS gate contacts 0.19 um from the p+ diffusion (0.235 needed, NMOS
   needs 0.19). Fix: PMOS heads 0.045 um higher.
3. **LU.2, LU.3**: ties only at the ends of the 80 and 130 um rows left diffusion 15 um from a tap.
   Fix: a tie strip under every row, joined to the end taps. The start-up floor source (w = 20) was
   still too tall; it is drawn as two fingers of 10 (LVS merges them).
4. **capm.2b, capm.11**: the top plate's metal-3 landing pad 1 um from the bottom plate. Fix: 2 um.
5. **LVS: "the schematic holds ideal elements"** (cw_* wire loads in cp.spice and ea.spice): the
   drawn core carries its own wiring. With those lines taken out (a scratch copy in build/) LVS
   matches and the extracted cp bench at tt reads mismatch 0.0066%, I_up = I_dn = 49.645 uA,
   floor 44.69 uA, as on the schematic.
6. **Second schematic** (w = 4, l = 10 NMOS units, vc-sensed start-up): DRC clean and LVS match
   (88 devices) on the first run; extracted cp at tt: mismatch 0.0065%, I_up = I_dn = 49.54 uA,
   floor 49.04 uA (schematic 0.0063%, 48.97 uA).

## cp: start-up floor and matching (review V5, V9, W3, W5)

Runs: `signoff sim signoff/hogback.toml cp --corner C` (30 samples), `... ea --corner C`, schematic.

1. **The floor's detector tripped at lock under mismatch** (V5: 4 of 30 samples at ss, -149 to
   -273 ps). Fix: the enable is sensed on vc. A lvt PMOS pair compares vc with vref (5 uA into
   80 kOhm of res_high_po, about 0.4 V); its vc side's current against 2.5 uA gives a rail-to-rail
   lk, and an inverter drives the NMOS enable next to vc. At lock (vc >= 0.79 V at every corner)
   the pair is fully steered and the enable's gate sits at 0 V. cp_startup at ss_cold: 46.0 uA.
2. **3 sigma of the UP/DN mismatch 3.32% at ss_cold** (V9, target 2.5% before drawing). The
   NMOS units went to w = 4, l = 10 (a larger overdrive at the same area) at twice the count:
   3.26% (mismatch flat over vc: a ratio error, not the amplifier's offset). The PMOS units at
   w = 8, l = 5 (same gate area, larger overdrive) gave 3.68% and were reverted. Twice the PMOS
   units gave 3.05% at ss_cold and 63.1 deg at ff_cold, but double the load on vgp (W3), and were
   not taken. Open: 3.26% on the schematic against the 2.5% target; the 4% row holds.
4. **cp_match_mismatch missed at ss_hot: the floor was on at vc = 0.5 V** (CI run of 729fabc:
   one sample of 30 read 98%). The pending list had put it down to the servo's headroom at
   1.3 V; an operating point of that sample at 1.3 V reads 1.3%, and its sweep reads 98% at
   0.5 V alone: UP plus the 50 uA floor. vref on the extracted core was 0.433 V at tt, 0.491 V
   at ss_hot, 0.459 V at ss_cold and 0.373 V at ff_cold, 9 mV under the window's edge at ss_hot.
   Fix: Rref l = 123 to 108 um, vref 0.383, 0.435, 0.406 and 0.330 V. The cp bench (30 samples,
   four corners, extracted, commit 0c672a4): 3 sigma worst 3.08% at ss_cold, met at every
   corner; cp_startup 45.7 uA worst (ss_cold).
5. **ea_pm read -180 at ss_hot with both switches on at 1.3 V** (extracted, DC loop gain 0.99).
   With both switches on, the UP source's path through vc and the amplifier's inn is a second
   loop through vgp of the other sign; at DC, through rset's 1 MOhm, the two nearly cancel, and
   the gain rises to 2.7 at 20 kHz before it falls through 1 at 0.51 MHz with 96 deg. In the
   synthesizer the loop holds vc at DC, so the low gain below 10 kHz is the bench's. The bench
   now reads the margin at the last fall through 1 and fails a case whose gain never exceeds 1:
   ea_pm 62.1 deg worst (ff_cold), 73.2 at ss_hot (commit 0c672a4). The servo's gain at 1.3 V at
   ss_hot stays low (peak 2.7): the window's top edge is where its precision is least.
3. **A transient ramp in place of the cp bench's DC sweeps** (8.5 to 15 s a run) ran in 3 s but
   read 0.30% at tt with a 400 us ramp and 0.40% with 1600 us (the DC sweep reads 0.006%): an
   error of the integration, not of the circuit. Reverted.

## lf

1. **Lock at ss 3 to 4% inside the limit** (W1: 2909 ns at ss_hot, 2878 ns at ss_cold with the
   V1 window). The tail's time constant is R C1. Fix: C1 from 46 to 40.4 pF (14 units), C2 from
   1.9 to 1.65 pF: R C1 0.35 us at tt, about 0.45 us at ss_hot.

2. **The phase still settled at 4 us at the slow corners** (review Y2; CI of 06fbe0d: at ss_hot
   the offset fell from 774 ps at 2.5 us to 12.3 ps at 4 us, 0.93 ps a cycle against the
   measurement's 1 ps bound). The tail is the slow closed-loop pole beside the zero, and its time
   constant is near R C1 (0.46 us at ss_hot), which more loop gain lengthens. The event-driven
   model, with the filter scaled and nothing else changed, gave the same picture: R C1 down a
   fifth moves the zero up, and R down a fifth takes ff_cold's fc from 2.9 to 2.5 MHz, which
   pays for the margin the higher zero costs at the slow corners; b up to 34 keeps the pole's lag
   near 4 degrees. Fix: R 8.7 to 7.1 kOhm, C1 40.4 to 36.6 pF, C2 1.65 to 1.1 pF (commit 05eadcd).
   `signoff sim signoff/hogback.toml loop --corner tt,ss_hot,ss_cold,ff_cold` (pins straight to
   the divider, cp and ea extracted, the rest schematic):

   | corner | lock time | spo_ps | spo_drift_ps | lock before |
   |---|---|---|---|---|
   | tt | 1939.6 ns | +11.3 | 0.014 | 2283.35 ns |
   | ss_hot | 2345.85 ns | +8.6 | 0.089 | 2814.6 ns |
   | ss_cold | 2189.6 ns | +7.8 | 0.075 | 2627.1 ns |
   | ff_cold | 1564.6 ns | +11.4 | 0.011 | 1877.1 ns |

   loop_pm on the model: 56.3, 58.3, 58.4 and 52.6 degrees (54.1, 58.4, 56.3 and 50.8 before); at
   the five crossings 50.6 (ss, -40 C, passives low, 1.62 V) to 56.1 degrees (`signoff sim
   crossings/crossings.toml model`). The cost: ea_pm at ff_cold fell from 62.07 to 60.67 degrees
   (UP on at 0.9 V), because with UP on the servo's second path runs through the UP source into
   vc's impedance; C2 back at 1.65 pF gave 61.04, so most of it is R. Shaping the acquisition
   (the floor, or more pump current during cycle slips) was not tried: the drift targets are met
   with a margin of about three without it, and the floor is in the drawn core.

3. **The model's lock time fell further than the transistors'.** With the filter of lf 2 the model
   locks at tt in 1439.6 ns (`signoff sim ... model` at commit 05eadcd) and the transistors, with
   the N controller and the faster divider, in 1877.1 ns (`signoff sim ... loop` at commit
   5363ed8): 23.3% against the agreement goal's 20 (17.8% before, 1877.1 against 2283.35 ns).
   Read cycle by cycle at tt (the mean out frequency of each reference cycle), the transistors come
   out of acquisition with a smaller overshoot (908.8 MHz at 1.0 us, the model 932.6) and then a
   slower tail (909.5 MHz at 1.25 us and 898.4 at 1.75 us, the model 901.6 and 896.2). From 1 us
   on, each cycle's mean vc gives the cycle's frequency through the VCO's static table within
   1 mV, so the VCO is not what the model lacks; the pump's small-error behaviour and the
   servo's state after acquisition are the candidates. Not mended here (signoff/pending,
   model_agreement_pct).

## Run cost (review V2)

Loop deck at tt on one thread (user time, the first circuit, a copy of the deck signoff wrote),
against the reference run with reltol = 1e-4 (2220.85 ns, 2.7 ps, 28 edges a cycle):

| setting | user time | lock time | spo | accepted |
|---|---|---|---|---|
| KLU | 27.2 min | 2220.85 ns | 2.71 ps | yes |
| KLU, reltol 3e-4 | 23.4 min | 2220.85 ns | 2.58 ps | no: stopped at ss_hot (2) |
| KLU, trtol 20 | 23.9 min | 2220.85 ns | 2.92 ps | no gain over the above |
| KLU, trtol 20, 50 ps bound | 18.4 min | 2158.35 ns | fit too poor (9999) | no |
| KLU, reltol 3e-4, trtol 20, 50 ps bound | 12.1 min | 2158.35 ns | fit too poor (9999) | no |
| reltol 1e-3 | stopped at 64.5 ns, "timestep too small" in cp.nr | | | no |

1. **The loop stays above 10 min a corner.** About 440,000 time points over 4 us: the 10 ps bound
   holds, and the truncation-error control wants as many. Coarser steps move the lock time by two
   reference cycles and make the settled offset unmeasurable. Open (signoff/pending).
2. **KLU with reltol 3e-4 stopped at ss_hot** ("timestep too small" at 95.75 ns in cp.nd, the
   second circuit, `signoff sim ... loop --corner ss_hot`). 200 ns copies of that deck ran
   through with reltol 1e-4 and KLU, with reltol 3e-4 alone and with neither. The loop and nsel
   decks keep KLU at reltol 1e-4.
3. **Device bypass (`.option bypass=1`) gives wrong answers here** (commit 6746078's circuit,
   extracted core). A 300 ns copy of the tt loop deck ran 24% faster with it (89 s against 116 s
   on one thread, same iteration count), but the whole 4 us runs read a lock of 2377.1 ns at tt
   (2220.8 ns without) and offsets of 9999 (unsettled) at tt and +61.5 ps at ff_cold (+27.7 and
   +25.3 without): refused by the acceptance rule. In the cp bench one mismatch sample read
   -177% with it and +0.65% without. Not used anywhere.
4. **Where the loop's time goes.** The same 300 ns copy: 35,600 time points, 3.5 Newton
   iterations a point, 70% of the time in the devices' load (about 410 transistors, 240 of them
   in the divider). `vntol = 1e-5, abstol = 1e-10` took 9% more off with bypass; not pursued.
   The loop stays at about 27 min a corner.
5. **The cp bench's mismatch runs** (120 a configuration, two configurations) took about 20 s
   each: gmin stepping at every DC point. They now skip the start-up sweep, whose figure no
   mismatch row reads (`MC_MM_SWITCH` tells the deck a sample from the nominal run), and sweep
   only 0.5 to 1.3 V: 8.8 s a sample at ss_hot, same figures (sample 1 at ss_hot +0.6455%
   before and after). `itl2 = 500` in place of gmin stepping took 74 s; `noopiter` 17.5 s.
6. **spo: the ring ran through the charge runs.** With vctl = 0 the VCO's offset current still
   ran the ring, and its edges held both 25 ns charge runs at the 10 ps bound. The VCO now has
   its own supply, off for the charge runs. Without mismatch (commit 6746078 against the VCO
   off): tt +23.50 / +23.57 ps, ss_hot +36.26 / +36.34, ss_cold -27.67 / -28.72, ff_cold +17.92
   / +18.00. A shorter charge window (tr + 8 ns) moved ss_cold by a further 1.4 ps (charge
   still flows as vc's parasitics share with the filter), and a 50 ps bound on the charge runs
   moved tt by 1.1 ps: both refused. Frequency runs of 8 periods in 21 ns (commit 0c672a4, 26 s
   a sample) failed one sample of 30 at ff_cold (919 MHz at the secant's point, so no offset);
   they are back at 10 periods in 25 ns.

7. **Operating points by gmin stepping, and runs longer than their figures need** (this pass,
   one thread, tt, figures checked at tt, ff_cold and ss_hot with three mismatch samples):
   - cp: see "cp bench: gmin stepping at every point" below; about 11 s to 2 s a sample.
   - spo: every operating point went through gmin stepping (the servo's internal nodes, about 850
     iterations each). The servo's nodesets take it to about 40. The ring now starts from a held
     node at full swing, so its frequency runs end sooner (19, about 14 and 16 ns, by alter
     without reset), and the charge runs are 22 ns (the charge window ends at 21.35 ns). 32.6 to
     24.2 s a sample; spo_ps moved by 0.04 ps at most. A 15 or 20 ps step bound on the charge runs
     moved spo_ps by up to 0.82 ps and was refused.
   - vco: one copy stepped through the ten control voltages by alter, each run ending 1 ns after
     the previous point's 16th edge, 8 ps bound: 76 to 14 s a run, every frequency within 0.31 MHz.
     A 10 ps bound moved f_vdda by 0.77 MHz and was refused.
   - pfd: the same nodesets, runs 2 and 3 by alter and 40 ns long: 52 to 37 s, figures identical.
     A 10 or 20 ps bound moved reset_ps by 0.47 and 1.63 ps and was refused.
   - divmax: the first run assumes a VCO of at least 1.1 GHz (the slowest point at vc = vdda is
     1.13 GHz): 146 to 143 s. A slower VCO would show as miscounts.
8. **The N controller's bridges cut trtol.** With the XSPICE bridges in the deck ngspice lowers
   trtol from 7 to 1, which doubled the loop's cost (300 ns copy: 6.2 min against 3.2 without the
   controller). `xtrtol = 7` keeps the old setting (3.6 min, fb edges within 20 ps, vc within
   0.1 mV). The loop stays about 27 min a corner, so the budget stays open.
9. **nsel became one 3.5 us run.** Icarus can't run twice in one ngspice process ("This VVP
   simulation has already run and can not be reused"), so N = 27 and N = 29 share one transient
   and N = 29 settles from 27's lock (969 ppm at 2.75 us, 237 at 3.0, 30 at 3.5). It costs 35 min
   at tt against 29 for the two runs before.

## Loop at the corners, second circuit

`signoff sim signoff/hogback.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 4` at commit
be33f3e (cp and ea schematic, KLU with reltol 3e-4):

| corner | lock time | spo | power |
|---|---|---|---|
| tt | 2252.1 ns | 7.4 ps | 0.92 mW |
| ss_cold | 2627.1 ns | -12.0 ps | 0.73 mW |
| ff_cold | 1970.8 ns | 9.6 ps | 1.11 mW |
| ss_hot | stopped at 95.75 ns (run cost, 2) | | |

The ss_cold lock moved from 2878 ns (first circuit, V1 window) to 2627 ns with the smaller C1.

## CI of commit e4be845

`.ci/run` on a clean clone, 8 cores: 3929 s, 330.3 core-minutes, exit 0; hogback SIGNOFF OPEN,
cpcore SIGNOFF PASS. Lock 2283.3 (tt) to 2814.6 ns (ss_hot); offset at lock +13.6 to +17.6 ps at
every corner; cp_match_mismatch 3.08% worst (ss_cold); ea_pm 62.1 deg worst (ff_cold); spo_mismatch
missed at tt, ss_hot and ss_cold (-98.7 ps at ss_cold). Time by bench, summed over its runs (each
run's log against its deck, eight runs side by side): loop 143 min, spo 71, cp 44 (both
configurations), nsel 29, vco 28, divmax 9, pfd 4, ea 1.

1. **The cuts barely moved the total** (337.9 to 330.3 core-minutes). The cp runs fell as
   measured, but the loop took about 36 min a corner with eight runs side by side against 27 min
   alone, and spo 35 s a sample against 26 s alone. The budget stays open (signoff/pending).

## CI of commit 06fbe0d

`.ci/run` on a clean clone, 8 cores: 3007 s, 253.1 core-minutes, exit 0; hogback SIGNOFF OPEN
(spo_mismatch only), cpcore SIGNOFF PASS, every planted fault caught. The CI run of the commit
before, 1c68b79 (3146 s, 267.3 core-minutes), ended SIGNOFF FAIL because the cp bench's nodesets
hid the fault ea_inputs_swapped (cp bench: gmin stepping at every point). loop_pm 50.8 to 58.4 deg,
the model's lock 1877.1 ns against 2283.35 ns (17.8%), logic and reset clean, flow with no
violation and slack 0.594 ns (slow) and 0.123 ns (fast).

## Loop at the corners, third circuit

`signoff sim signoff/hogback.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 4`, cp and ea
extracted:

| corner | 6746078 (CI of 729fabc) | 0c672a4 (vref lowered) | 5ffb542 (PFD drivers) |
|---|---|---|---|
| tt | 2220.8 ns, +27.7 ps | 2283.3 ns, +28.0 ps | 2283.35 ns, +13.6 ps |
| ss_hot | 2720.8 ns, +44.9 ps | 2814.6 ns, unsettled | 2814.6 ns, +17.6 ps |
| ss_cold | 2689.6 ns, unsettled | 2783.3 ns, unsettled | 2627.1 ns, +14.6 ps |
| ff_cold | 1845.8 ns, +25.3 ps | 1877.1 ns, +25.3 ps | 1877.1 ns, +13.8 ps |

1. **The lower vref costs 60 to 90 ns of lock.** The floor doubles the pump's current only
   below vref, so the filter spends longer on the servo's 50 uA alone (about 2 pC more for
   50 mV less). ss_hot keeps 6% to the 3 us limit.
2. **The steep-edge drivers settled the offset at every corner.** +13.6 to +17.6 ps at 4 us,
   where ss_hot and ss_cold had not settled; ss_cold also locked 156 ns sooner.

## Offset of the drawn core

1. **The drawn core moved the offset.** The spo bench without mismatch read +6.1 ps at tt and
   -11.7 ps at ss_cold on the schematic, +23.5 and -27.7 ps with cp and ea extracted (commit
   54a789f). The wiring of the sources' drains (pd and nd about 55 fF each against 5 fF
   estimated, vgp 250 fF) adds charge that the switches share with vc, and more so at ss_cold.
   upb's driver moves every corner alike (1.5/8 to 3/8 um took tt from -5 to -21 ps and ss_cold
   from -59 to -73 ps), so it cannot close the 51 ps between tt and ss_cold. Open: shorter drain
   wiring in layout/cpcore.py, then the driver again (signoff/pending).
2. **Second attempt: upb's and dnb's drivers together** (spo bench without mismatch, extracted
   core, commit 0c672a4 with its spo bench; upb driver wn, dnb driver wp in um):

   | upb wn / dnb wp | tt | ss_hot | ss_cold | ff_cold |
   |---|---|---|---|---|
   | 1.25 / 4 (kept) | +23.6 | +36.3 | -28.7 | +18.0 |
   | 1.25 / 8 | +13.6 | +25.2 | -44.5 | +10.4 |
   | 2 / 4 | -5.2 | -1.2 | -57.8 | -3.0 |
   | 2 / 8 | -15.4 | -13.0 | -74.3 | -11.4 |
   | 3 / 4 | -21.4 | -21.7 | -72.5 | -16.0 |
   | 3 / 8 | -30.8 | -34.0 | -88.9 | -24.5 |

   Both drivers move every corner alike; ss_cold stays 45 to 60 ps below the others, so no size
   brings all four within +-30 ps. The waveforms at tt and ss_cold (a charge run at toff = 0)
   show where the corners part: each source's two switches are both off for a while at some
   edges, and the source's current then charges its drain node (pd rose 51 mV at tt and 50 mV at
   ss_cold, about 55 fF drawn) and is delivered to vc or rep later. At tt the UP source's gap is
   66 ps at turn-on and DN's 17 ps; at ss_cold UP's is 64 ps, DN's 38 ps at turn-on and 60 ps at
   turn-off, against 22 ps at tt. The net charge of the pulse itself is -1.15 fC at tt and
   +1.90 fC at ss_cold. The lever left is the switches' order, make-before-break for each
   source at both edges and every corner, not a driver's strength.
3. **Third attempt: make-before-break by edge shape.** Each pair's two drivers given a fast
   edge towards its switches' on state and a slow one away from it (up and upb strong pull-down,
   dn and dnb strong pull-up), so that both switches of a source are on where the commands
   cross (same bench and commit; drivers' wn / wp in um):

   | up, upb / dn, dnb | tt | ss_hot | ss_cold | ff_cold |
   |---|---|---|---|---|
   | 4/2, 4/2 / 1/6, 1/6 | -27.2 | -22.5 | -78.6 | -26.5 |
   | 3/3, 3/3 / 1.5/5, 1.5/5 | -26.9 | -22.4 | -77.7 | -21.4 |
   | 2/4, 1.25/8 (kept) / 1/6, 1/6 | +44.5 | +67.0 | -6.4 | +31.6 |
   | 4/2, 4/2 / 2/4, 2/4 (kept) | -47.7 | -52.7 | -101.7 | -38.3 |

   With the gaps gone ss_cold still sits 50 to 75 ps below the other corners, so the gaps are
   not what sets the spread between ss_hot and ss_cold (same process and supply, 125 C apart).
4. **Fourth attempt: steep edges.** The switches turn at their thresholds (pd - |Vtp| for UP,
   about 0.8 V; nd + Vtn for DN, up to 1.3 V at ss_cold, near the top of a 1.62 V swing), and
   those move with temperature; on a slow edge a threshold's shift becomes tens of ps. All four
   drivers at 4/8 um cut the spread to 47 ps; upb's pull-up and dnb's then set the centre and
   the spread together, with upb's pull-down near saturation above 5 um (same bench and commit,
   the skew row checked at every corner for each candidate kept):

   | up / upb / dn / dnb | tt | ss_hot | ss_cold | ff_cold | pfd_skew |
   |---|---|---|---|---|---|
   | 4/8, 4/8, 4/8, 4/8 | -16.8 | -12.1 | -59.0 | -15.2 | |
   | 4/8, 2.8/16, 4/8, 4/8 | +15.2 | +24.7 | -20.8 | +15.0 | |
   | 4/8, 7/24, 4/8, 4/12 | +20.7 | +23.4 | +1.4 | +18.8 | met |
   | 4/8, 7/16, 4/8, 4/12 | -12.7 | -15.6 | -50.9 | -10.8 | met |
   | 4/8, 7/20, 4/8, 4/12 | +3.4 | +2.0 | -27.1 | +2.9 | met |
   | 4/8, 7/22, 4/8, 4/12 (taken) | +11.6 | +12.6 | -13.8 | +10.5 | met, -3.6 to +8.0 ps |
   | 4/8, 7/24, 12/8, 4/12 | +7.7 | +2.0 | -2.8 | +13.2 | missed, -55 ps |

   A stronger pull-down on dn gave the smallest spread (16 ps) by making dn rise late, which the
   pfd_skew row (rising edges of up and dn within +-10 ps) refuses; with dn's pre-driver sized to
   bring the skew back, the offsets moved back up with it (+22.8, +25.7, -0.8, +20.1 ps).

5. **Fifth attempt: where the sigma comes from, and the PFD's input stages.** The CI run of
   e4be845 gives the offset's sigma over 30 samples as 13.8 ps at tt, 23.3 at ss_hot, 28.2 at
   ss_cold and 7.8 at ff_cold (means +11.8, +12.0, -14.1, +11.8 ps), so it grows with the slow
   process. Three readings at ss_cold, without mismatch unless named:
   - The pump's switches. A 10 mV shift on the gates of one switch pair (a copy of the spo deck
     with a series source, not a product change) moved the offset by +2.4 ps (up), -1.7 (upb),
     -5.7 (dn) and +5.3 (dnb). With about 10 mV of threshold sigma a pair, the switches give
     about 8 ps of sigma.
   - The PFD. The pfd bench with mismatch (10 samples, `signoff sim ... pfd --corner ss_cold
     --samples 10`) reads ref_lead_ps at 971 to 1008 ps around 997 (about 12 ps of sigma in the
     path from the pins to up and dn) and skew_ps at -0.2 to +23.6 around 8.0 (about 7 ps).
   - Current mismatch (1% sigma at ss_cold on the cp bench) over the 426 ps reset pulse is about
     4 ps.
   These add to about 17 ps against the 28 ps measured, so part of the sigma is still not placed.
   The input stages 2 and 3 were enlarged three and two times (1.95/4.8 and 2/5 um). On the same
   seeds ref_lead_ps did not move (sample 2 went from -19.3 to -18.7 ps from nominal, sample 3
   stayed at +0.2), so those stages are not where the path's sigma is. pfd_skew rose to 11.0 ps at
   ss_cold, over its +-10 ps limit, so the change was refused and reverted. The small inverters of
   the output chains (1/2 um, in both the rising and the falling edge of each pulse) are the next
   candidate. The row stays in signoff/pending.

6. **Sixth attempt: the PFD's output chains.** A copy of the pfd deck that prints each
   internal edge (sample 7 at ss_cold against nominal, same seed) placed the 16 ps of skew that
   sample shows: 7.4 ps between refi and fbi (the three input stages), 5.3 ps more at a and d
   (the PMOS on refi and fbi in n1 and n4, 2 um), and 2.4 ps in the output chains. The 1/2 um
   inverters of the output chains (u1, u2, u4, d1, d2, d4) went to 2/4 um: on the same nine
   seeds the skew's spread fell to about a third, and the rows held (pfd_skew 8.6 ps at ss_cold).
   But the spo bench without mismatch then read -32.6 ps at tt, -31.8 at ss_hot, -90.1 at ss_cold
   and -33.4 at ff_cold: the steeper edges at the drivers' inputs move the make-before-break
   balance that attempt 4 set. With n1 and n4's PMOS at 4 um and the input stages enlarged as
   well, pfd_skew read 12.1 ps at ss_cold. Both refused and reverted. The lever is known now (the
   input stages, n1 and n4, the output chains), but each change must be re-centred with the
   drivers of attempt 4 at every corner.

7. **Seventh attempt: the reset edge.** The pfd bench's wdiff_ps (UP's width less DN's, aligned
   inputs) spreads with about 15 ps of sigma at ss_cold, more than the rising skew: in samples 2,
   8 and 9 the falling edges of up and dn part by 20 to 27 ps. The falling edge starts at rd
   through the PMOS on rd in n8 and n9 (2 um). With that PMOS at 6 um and the output chains at
   2/4 um, wdiff's sigma on the same nine seeds fell to about 7 ps, and every pfd row held
   (pfd_reset 160 ps at ff_cold, its least). Without mismatch the spo bench read -15.5, -0.7,
   -46.7 and -23.4 ps (tt, ss_hot, ss_cold, ff_cold), and with upb's driver at 7/26 and dnb's at
   4/8 -3.9, +12.9, -29.7 and -13.7 ps: ss_cold stays 43 ps below ss_hot, so the mean at ss_cold
   alone would use most of the row's 60 ps. Refused and reverted. ss_hot and ss_cold differ only
   in temperature, and the DN switch turns on near the top of dn's swing at ss_cold (nd + Vtn is
   about 1.3 V of 1.62 V). A switch with a lower threshold (lvt), which changes the drawn core, is
   the lever not yet tried.

8. **Schematic against drawn core.** The same spo bench on the schematic (`--schematic`, cp and
   ea as hand-written with estimated wire loads) reads -2.4, -9.4, -10.3 and +4.1 ps without
   mismatch (a spread of 14 ps, against 26 extracted), and at ss_cold over 30 samples mean +- 3
   sigma -62.7 to +46.6 ps (sigma 18.2 ps, against 28.2 extracted). The DN switches as lvt
   devices moved the schematic's figures by at most 2 ps, so the threshold near the rail is not
   the cause. The drawn core's drain wiring (pd and nd about 55 fF each, against 5 fF estimated)
   turns the switches' timing mismatch into charge: about two thirds of the sigma at ss_cold is
   the schematic's, the rest comes with the layout. The lever is the core's drain wiring in
   layout/cpcore.py (the switches at the arrays' centre, short drain straps), not the PFD's
   drivers. Not done in this pass; the row stays in signoff/pending.

## Crossings

`make crossings` (commit 54a789f's circuit, extracted core), table in doc/design_review.rst.

1. **The servo has no loop gain at vc = 1.3 V at fs and ff 85 C, 1.62 V** with both switches on:
   the UP source needs nearly all of the 0.32 V left above vc and vgp leaves the amplifier's
   range. The locked corners keep vc at 0.79 to 1.03 V, but the matching window reaches 1.3 V.
   Not mended (signoff/pending).
2. **divmax misses at ss, -40 C, res/cap low, 1.62 V** (8 miscounts, VCO at vdda 1352 MHz).
   Mended in the chain itself: cell 2's mo returned to cell 1 too late ("Divider chain at the
   rail" below); 0 miscounts there since commit 86ba4fb.
3. **Offset +35 and +36 ps without mismatch at ff 85 C and fs, 1.62 V**, against the loop row's
   +-30 ps. Same cause as "Offset of the drawn core" 1. With the PFD's steep-edge drivers
   (commit 5ffb542) the five crossings read -14.5 to +29.3 ps.

## cp bench: gmin stepping at every point

Every point of the cp bench's DC sweeps went through dynamic gmin stepping (38 points in the
nominal run, about 860 Newton iterations a point): Newton from scratch does not converge for the
pump and its two amplifiers, and after a gmin-stepped first point the step from each point to the
next failed as well. `.nodeset` on the top-level nets and seven nodes inside each amplifier, each a
straight line in vdd through the tt, ss_hot and ff_cold solutions at vc = 0.9 V, lets the first
point converge in 5 iterations and the sweep follow from point to point. The window now sweeps
from 1.3 V down to 0.5 V. A mismatch sample fell from about 11 s to 1.5 to 3 s and the figures
moved by at most 5e-5 % (`signoff sim ... cp --corner tt,ff_cold,ss_hot --samples 3`, both
configurations, commit a4b87f9). The start-up sweep at ff_cold is still gmin-stepped at 12 of its
21 points (one nominal run a configuration, about 11 s).

The nodesets hid the planted fault ea_inputs_swapped. In the CI run of commit 1c68b79, with the
amplifier's inputs swapped (positive feedback), the sweep settled on the servo's unstable balance,
read a perfect match, and cp_match_tt passed: signoff's fault check failed. A DC sweep cannot tell
a stable balance from an unstable one. The nominal run now kicks copy a's vgp with 1 uA for 10 ns
at vc = 0.9 V and reads its current 250 to 300 ns later: it moved by at most 0.0033% of I_dn at
the four corners, and by about 30% with the inputs swapped, where the bench prints a failing
mismatch_pct (999). The samples skip the kick (commit after 1c68b79, `signoff sim ... cp` at
every corner, with and without the patch).

## model: the servo in acquisition

With UP on alone, the pump's DC sweep settles at 148 uA at tt (131 uA at ss_cold): DN's current is
steered into rep and the servo pulls vgp down until the replica carries it. A first cut of the
model that took this current, with the servo's own lag (about 13 ns in a step run), locked in
1658 ns at tt, 27% short of the transistors' 2283 ns. In the transistor loop's record vc climbs at
about 1.2 V/us in acquisition, which is 45 to 50 uA into the filter, so the servo does not reach
that current in the loop. The model now takes UP as I_dn plus the measured both-on net current in
every state (the servo balanced) and locks in 1877 ns at tt (17.8% short, inside the 20% goal).
Why the loop's servo stays near balance while the DC sweep does not is not found yet. The model's
acquisition overshoots +6.8% near 380 ns against +15% at 627 ns on transistors.

## N controller

1. **In the decks, the loop at ss_cold lost its settled offset.** With the controller in the loop
   deck through d_cosim (commit 8b4f74e; `signoff sim ... loop --corner tt,ss_hot,ss_cold,ff_cold`
   at d181cfc) the loop read 2283.35 ns and +12.9 ps at tt, 2814.6 ns and +17.0 ps at ss_hot and
   2002.1 ns and +13.6 ps at ff_cold (1877.1 ns without it), but at ss_cold it locked at 2783.35 ns and its offset still drifted 1.27 ps a cycle over the
   last 16 cycles at 4 us (9999, unsettled), against 2627.1 ns and +14.6 ps without it. The
   bridges' outputs are low until the logic's first event, so the divider starts with
   p = 0000 for 0.9 ns, and vc took another path (0.63 V at 0.5 us against 0.29 V). From there vc
   approached its lock voltage from below and the R C1 tail (about 485 ns at ss_cold) was 1.7
   times larger at lock. Neither an undefined level for the bridges (their outputs start low
   whatever it is) nor a zero logic delay changed the start. The loop's settling at ss_cold
   depends on how the divider starts, so the margin there comes first; the controller is out of
   the decks again and the top level ties p3..p0 to n3..n0 (signoff/pending, nctl_decks).
2. **A missing nctl.vvp fails silently.** ngspice prints "Unable to open input file" and runs on
   with the bridges' outputs stuck. The loop and nsel decks build nctl.vvp from source in their
   run folder and stop with an error unless p holds the run's N at the end. signoff also refuses a
   sim_args path under the project that does not exist when it prepares the deck, which is why
   the build is in the deck's control block and the path relative.
3. **d_cosim maps its ports left to right, most significant bit first.** The first test had the
   inputs reversed. tb/nctl_cosim.sv wraps the controller in one input and one output vector.
4. **Power.** 29.1 uW at tt from the flow (16 flops and a three-buffer clock tree) against a block
   budget of 10 uA. The ten synchronizer flops and the clock net alone take about 10.3 uA at
   32 MHz. Clock gating of the six decision flops is not tried (signoff/pending, nctl_power).

## Design reasoning by block

The netlists and scripts keep short labels and the reasons for unusual sizes. The longer arguments
behind them are collected here.

### cells/vco.spice

The VCO is a three-stage current-starved ring. Its V-to-I gives I_ref = (vc - Vgs(xmvi)) / Rs + I0,
and the starving devices carry 2 x I_ref (xmps = 2 x xmpd, xmns = 2 x xmnd). xmvi is wide (w/l = 10)
so its overdrive stays small at the lock current (12 uA at tt), and the curve is then set by Rs
rather than by the NMOS's beta. Its length of 1 um keeps its Vt spread and 1/f noise low. Rs is 55
squares of res_high_po, about 18 kOhm at tt, which gives dI_ref/dvc of about 37 uA/V near lock and
a KVCO of about 1.0 GHz/V at tt. With 46 squares we measured 1.11 GHz/V at 1.8 V and 27 C.

I0 is six units of the pump's ibias diode (w = 4, l = 10, 2.5 uA each), 15 uA drawn from vbp
whatever vdda is, so the lock point no longer follows the supply. It puts the lock near 0.8 V at
tt. The PMOS diode xmpd is lvt with w = 4, l = 0.5 for a small overdrive (vdda - vbp = 0.75 V at
tt), so vbp stays high enough for xmvi to stay saturated up to vc = 1.3 V at ss, -40 C and 1.62 V.

Each stage's edge is a starved current charging its node, helped by the charge that the starving
device's node shares with it. f(I_ref) is sublinear and its slope at lock is not constant. A
scratch sweep of the ring with an ideal I_ref gave 17 to 36 MHz per uA over process, 1.62 to 1.98 V
and -40 to 85 C, higher at 1.98 V and at -40 C. That slope, not the V-to-I (1.2x), sets most of
the KVCO spread.

The ring PMOS is lvt at its minimum length of 0.35 um because a pfet_01v8 in series with the
starving device has too little gate drive at ss, -40 C and 1.62 V. It is 2 um wide against the
NMOS's 1 um for equal edges. The ring NMOS is minimum length and 1 um wide, for a small node
capacitance, since the starving device sets the current anyway.

The only current limit is the V-to-I's compliance. Above about vc = 1.3 V at 1.62 V, xmvi leaves
saturation (its drain is vbp = vdda - Vsg(xmpd)) and f(vc) flattens. We tried a MOSFET limiter with
its gate at a rail, but it scales with process and supply as much as the demand does, and no size
of one kept f(1.3 V) >= 1000 MHz at ss 1.62 V while cutting f(vdda) at ff_cold. f(vdda) at ff_cold
is about 2.3 GHz.

Every ring node drives the same first inverter (1/0.5 um, small because it sees the ring's slow
edges and its crowbar current should stay low) and the same second inverter (2/1 um), so the three
nodes are loaded alike. b1 drives ck into the first divider cell (about 10 fF of TSPC clock gates
plus its wire), b2 drives the output driver xb3 (6/3 um, taper 3) into the 50 fF LO load, and the
third chain ends in c3 and drives nothing. Junction areas are those of one finger with a 0.29 um
diffusion (ad = as = 0.29 w, pd = ps = 2 (w + 0.29)).

### cells/div23t.spice

The first 2/3 cell is built in TSPC logic and clocked at the VCO frequency (864 to 928 MHz at lock,
up to 1.58 GHz at tt and 2.19 GHz at ff_cold with vc at vdda). All state changes on rising ci:

- qb_next = NOR(qb, sw), so q toggles but holds high one extra period while sw = 1
- sw_next = qb & m & p, the swallow, set on the edge where q rises if mi was high
- m = mi latched while q is high (latch M closes on q falling)
- mo = qb & m, high for the one ci period after q's fall in the co period where mi was high

So the cell divides by 3 in the chain cycle where mi is high and p = 1, and by 2 otherwise, and the
chain of four gives N = 16 + 8 p3 + 4 p2 + 2 p1 + p0. We checked that with an edge-level model at
N = 16 to 31 and with transistor runs at N = 16, 27, 28, 29 and 31. mo rises one clock-to-output
delay after a rising ci edge at a fixed place in the count, so fb is retimed by the VCO clock and
its pulse is one VCO period wide (1.07 ns at 896 MHz, 0.43 ns at 2.34 GHz).

mi changes just after q rises (cell 2 is clocked by co = q) while latch M is open. It is stable when
M closes half a co period later, and q forces mo low while M is open, so mo has no glitch. Neither
TSPC output (qb, sw) ever has to hold a 1 across an edge, because q never stays low two edges and sw
is high for one period at most. The TSPC output glitch (an output holding 1 dips while its stage-2
node is still precharged) therefore never occurs.

fmax in /3 (p = 1, mi high) is the slowest mode. We swept it with a scratch bench (pulse source
through an inverter buffer, a div23s as load). With stage 2 and 3 devices at 0.84 um, /3 reached
2.3 GHz at ss 85 C 1.62 V, 2.6 GHz at 1.2 um and 2.8 GHz at 1.5 um. With stages 2 and 3 at 1 to
1.5 um and the q inverter at 0.65/1, /3 passes to 4.3 GHz at tt, 3.0 GHz at ss 85 C 1.62 V,
2.7 GHz at ss -40 C 1.62 V and 5.8 GHz at ff -40 C 1.98 V, against fVCO(vdda) of 1.62, 1.12, 1.22
and 2.34 GHz there. We keep fVCO(vdda) at or below 0.8 fmax. Flip-flop A's three-PMOS pull-up is at
1.2 um with ci next to xa, so the stack's inner nodes charge while ci is high. 2 um moved fmax
neither at ss_hot nor at ss_cold and only loaded ci. The q inverter went from 0.42/0.64 to 0.65/1
for 2.8 to 3.0 GHz at ss_hot. co is a separate 0.65/1.3 inverter so cell 2's clock load (about
10 fF) stays off the flip-flop loop, with 59 ps into 10 fF at tt from the inverter delay table.
The fb driver is 4/2 because fb carries the PFD's input stage (about 10 fF) and about 15 fF of wire,
and it gives a 100 ps 10-90% rising edge at tt where 2/1 gave 180 ps. These sweeps overstated the
chain's limit, because they had neither the VCO's own ck nor cell 2's mo returning to cell 1
("Divider chain at the rail" below). Since then latch M's input stack is 1.5/0.65, its m inverter
0.84/0.65 and co 2/1 for cell 2's two clock inverters. The cell draws 41 uA at tt, N = 28,
896 MHz, against a budget of 120 uA.

### cells/div23s.spice

Cells 2 to 4 use the same logic as div23t in static CMOS latches, so each holds its state at any
clock rate (cell 4 runs at 1/8 to 1/12 of the VCO). Each flip-flop is a master latch whose input
gate is the clocked NOR, transparent while ci is low, and a slave transparent while ci is high. Every
latch node has a clocked keeper. A local inverter makes ckb. While ci and ckb overlap high for one
inverter delay only the NMOS halves conduct, and the masters' inputs change only a clock-to-output
delay after the edge. mo = NOR(q, mb) = qb & m rises one clock-to-output delay after the edge where
q falls and is held low by q while latch M is open, so it is clean where the previous cell samples
it.

Devices are minimum except on speed paths. Flip-flop A's slave drives q straight from the master
node, with its own clock inverter, so that q falls through the ci NMOS and mo rises one NOR after
ci: mo must reach the cell before within one of that cell's clock periods. The mo NOR (1.5/0.84),
latch M's input stack and the qb and co inverters (1/0.65) are widened for the same loop one cell
further on. The chain's limit with the VCO's own ck is 3.5 GHz at tt, 2.35 GHz at ss_hot,
2.13 GHz at ss_cold and 4.9 GHz at ff_cold (benches/divchain.sp, first miscount on a 2.5% grid).
At tt, N = 28 and 896 MHz the three cells draw 23.3, 12.2 and 4.6 uA (40.2 uA against a budget of
60 uA).

### cells/cp.spice

The DN source and the replica NMOS mirror one diode, and the UP source and the replica PMOS share
vgp. ea (inp = rep, inn = vc, out = vgp) forces rep = vc, so UP = DN at whatever vc the loop settles
to. ibias is the pin of the 10 uA diode, and ib_ea sources 5 uA into ea's bias diode.

Every source is a set of repeated unit instances, each its own mismatch draw, because copies made
with m= share one draw. The NMOS units run at a larger overdrive (w/l = 0.4) and at twice the count
of the first cut, which puts the added area on the NMOS half. PMOS area would load vgp and lower
the servo's second pole. Each source always has a path, to vc while its own command is on and into
rep otherwise, through two unit switches either way, so its drain sits at the same voltage in both
states. The first cut steered only while both commands were off, and the pump's gain at lock fell
to 20 uA. The pump draws about 95 uA at tt when locked (budget 120 uA).

The bias PMOS diode is lvt with l = 2, so Vsg is about 0.85 V and the NMOS unit under it keeps its
headroom at 1.62 V. The start-up floor turns on while vc is below vref. vref is 5 uA into 70 kOhm,
0.33 V at ff_cold to 0.43 V at ss_hot, which lies above the servo's dropout and at 3 sigma below
0.5 V, where the mismatch row's window starts. With l = 123 the resistor put ss_hot at 0.49 V and
the floor on at 0.5 V in one sample of 30. The comparator uses an lvt PMOS pair so it works at a
common mode near 0 V. Its second stage sets the vc side's 0 to 5 uA against 2.5 uA, so lk swings
rail to rail. The floor source (50 uA) matches nothing and is one device. The enable switch sits
next to vc with its gate at 0 V at lock, so it injects nothing.

The servo has two high-impedance nodes, vgp (about 4 pF of UP and replica gates) and rep (about
1 MOhm). We compensate it as a two-stage amplifier, with ea as the first stage and the replica PMOS
as the second, and a Miller Cc with a nulling Rz from rep to vgp. Rz (res_high_po w = 1, l = 20,
6.9 kOhm at tt) lies above 1/gm of the replica PMOS (4.7 to 5.2 kOhm), so its zero sits in the
left half-plane and leads the crossover with UP on (section "Servo margin with UP on"). It was
l = 15, about 1/gm, which only cancelled the right-half-plane zero. Cc is a
40 x 40 um cap_mim_m3_1 (3.2 pF) with its bottom plate on vgp, where the 4 pF of gates swamp its
parasitic. Cc placed inside ea, from its output back to its own input, closed a positive local loop.

### cells/ea.spice

ea is a single-stage folded cascode with complementary inputs. inp is rep, inn is vc, out is vgp,
and ib takes the 5 uA that cp's PMOS mirror sources. inp up gives out up, so rep up raises vgp and
lowers the UP and replica currents, which is negative feedback. Cc and Rz sit in cp, across the
replica PMOS they split, because rep is this stage's own input.

With UP on, vgp also reaches ea through the UP source and the loop filter. vgp up means less UP
current, vc down and out up, a positive path of gain gm_up |Z_lf| (0.4 mS x 8.6 kOhm = 3.4 above
the filter's zero) against the replica path's gm_rep / (w Cc) (2.5 at a 4 MHz crossover). Rf
(about 100 kOhm) and Cf (3.2 pF) low-pass inn at about 0.5 MHz, which takes the positive path down
by 10 near the crossover and keeps the replica path at least 7 x above it from 100 kHz. No DC
current flows in Rf, so it adds no offset. On the ea bench at tt the worst phase margin is 67.9
degrees with UP on and 92 degrees with UP off. Without Rf and Cf it was -22 to 39 degrees.

The NMOS pair is nfet_01v8_lvt and the PMOS pair pfet_01v8_lvt, so the pairs overlap over 0 to vdda
at ss_cold. pfet_01v8's |Vt| of about 1 V would leave a dead band there. The amplifier's offset
moves rep against vc by a few mV, and through the replica's output resistance (at least 1 MOhm at
25 uA) that is far below 0.1% of the pump current, so the pairs (2.5 uA a device, w/l = 10, gm/ID
about 20) are sized for headroom and gm, not for offset.

The NMOS bias diode (w = 4, l = 2) runs at 1.25 uA/um with gm/ID about 12 and Vgs about 0.72 V. The
PMOS diode (lvt, w = 4, l = 2) has gm/ID about 7 and Vsg about 0.8 V. The cascode biases come from
weak diodes at 16 x less current density than the cascodes, so vcn is Vt + 0.3 V and the bottom
mirror keeps about 0.15 V. The top sources carry 10 uA each, twice the NMOS tail, so no branch
starves. ea draws 40 uA at tt from vdda (budget 60 uA), and its 5 uA of ib comes from cp's supply.

### benches/ea.sp

The bench closes the servo as in the synthesizer (cp, ea, lf) and breaks it at vgp between ea's
output vgpe and cp's vgp by Tian's two-injection method. A 0 V AC source vi is in series (+ on the
cp side) and an AC current ii goes into the cp side. Run 1 has vi = 1 and ii = 0, run 2 has vi = 0
and ii = 1, and with v = V(vgp) and i = I(vi), T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)). We
checked the sign convention on a two-pole loop of known margin, which reproduced its DC gain and
52.9 degrees. Every loop through vgp is in T, including the Miller path and, with UP on, the path
through the UP source, the filter and inn. vc is set at DC through 1 MOhm so the filter, not a
source, holds it at the servo's frequencies. cp holds its off-state drains on rep, which is this
same loop, so there is no second amplifier to check.

The cases are both switches on (the reset overlap) and both off (the idle state, UP and DN steered
into rep), at vc = 0.5, 0.9 and 1.3 V. pm_deg is the worst of the six and reads -180 if any case
fails. The bench also prints pm_<state>_<vc> and ugf_<state>_<vc>_mhz for each. A second ea alone
(5 uA of ib with 10 MOhm, its output held at vdda/2, inputs at vcm +- 1 mV) is swept over vcm from
0 to vdda for Gm = dI_out / dV_diff. gm_min_ratio, the minimum over the maximum, should be about 0.4
(one pair alone at the ends, both in the middle), and a dead band would give nearly 0.

### hogback/measure.py

`python3 -m hogback.measure loop` reads the table that benches/loop.sp writes with wrdata and prints
`name = value` lines.

| Figure | Meaning |
|---|---|
| locked | 1 if the record ends locked, else 0 |
| lock_time_ns | start of the first reference cycle from which every cycle has exactly N rising `out` edges and a mean `out` frequency within 0.1% of N fref, 99999 if never |
| f_out_mhz | mean `out` frequency over the last 16 reference cycles |
| spo_ps | t(fb) - t(ref) at the PFD's pins at half vddd, 9999 if unsettled |
| spo_core_ps | the same between refi and fbi, after the PFD's input stages |
| power_mw | mean supply power over the last 1 us |

A cycle's edges are counted from half a VCO period after its ref edge to half a VCO period after the
next. At lock an `out` edge sits within a few ps of each ref edge, and a window starting there
flips between N - 1 and N + 1 on a ps of drift. For spo_ps each fb edge is paired with the nearest
ref edge and wrapped to +-T/2. The figure is the larger in magnitude of the mean over the last 16
cycles and the final value of an exponential tail fitted over the last 32. It reads 9999 if the
drift over the last 16 cycles exceeds 1 ps a cycle, if the fit is poor or if the record does not
end locked.

`python3 -m hogback.measure nsel` reads one record for each N (`--file RECORD:N`) and prints, over
the last 8 reference cycles of each, nsel_miscounts (cycles whose count differs from N, summed),
nsel_ferr_ppm (the largest |f / (N fref) - 1|) and f_nK_mhz for each record. A record that is
missing, truncated before --tstop, garbled or short of a vector makes the command exit with status
2 and say why, and no figure is printed from it.

### hogback/gmid.py

`python3 -m hogback.gmid [OUTDIR] [--corner tt]` sweeps nfet_01v8, pfet_01v8 and pfet_01v8_lvt at a
few lengths (W = 5 um, |VDS| = 0.9 V, VGS from 0 to 1.8 V). It writes gm/ID, gm/gds, fT and ID/W
against VGS for each device and length, with a summary at gm/ID = 5, 10, 15 and 20. It also writes
the 50% delay of a 0.65/1.3 um inverter driving 2 to 50 fF, the table that the divider, PFD and VCO
buffers were sized from. The files land in build/tables and are not committed.

### hogback/plots.py, hogback/results.py

`python3 -m hogback.plots loop RECORD OUT.png` draws the mean `out` frequency of each reference
cycle, counted as hogback.measure counts it, and vc against time. `plots layout GDS OUT.png` draws
a drawn cell with its labels. `python3 -m hogback.results --run TEXT` copies
build/signoff/NAME/spec/table.md, which `signoff run` writes for hogback and cpcore, between the
results markers of README.md with the run's name. It judges nothing itself.

### hogback/model.py

The Detector holds the PFD's timing from a run with aligned inputs. UP current flows from a ref edge
plus up_delay and DN from a fb edge. Both stop after the later edge, UP at up_delay + up_width and
DN at dn_width. charge is what one aligned cycle puts into vc beyond those windows (injection and
thresholds), and it is added at each reset. The event-driven run holds the pump current over steps
of at most max_step, steps the filter exactly over each and integrates f(vc) for the VCO's phase.
The ring's phase noise uses the ISF estimate Gamma_rms^2 = 2 pi^2 / (3 eta^3 N^3) with N
independent nodes.

### layout/cpcore.py

Each layout is rows of devices. Every row has a channel of metal-2 tracks above it for gates and
one below for sources and drains, one track a net, and metal-1 stubs drop onto the tracks. Nets in
more than one channel, and the ports, join on metal-3 spines at the left edge, where the ports are
labelled. The NMOS array of cp holds DN (20 units), the replica (10), the ibias diode (4) and the
two bias units of the PMOS diode in four rows. The lower two rows are the upper two turned through
180 degrees, for a common centroid in x and y, with a dummy at each row end. The PMOS row is
symmetric about its middle replica unit, and ea's input pairs are placed ABBA.

### cells/pfd.spice

The detector is the classic nine-NAND tri-state core with a reset-delay chain. The core acts on
falling edges of its inputs, and both ref and fb reach it through the same three inverting stages,
so the detector acts on rising edges of ref and fb and the core sees equal edges whatever the two
sources deliver. The core outputs ub and db are active low. Junction areas are those of one finger
with a 0.29 um diffusion (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)), and sizes were taken from the
inverter delay table of hogback.gmid at tt, where a 0.65/1.3 um inverter gives 25 ps into 2 fF and
60 ps into 10 fF, about what the core's nodes carry.

ref arrives through 50 Ohm with 200 ps edges and fb comes from the divider with about 60 ps edges.
A single 1/2 um input inverter turned that difference into 14 ps between refi and fbi. The first
stage is therefore wide and lightly loaded (3 um NMOS into a 0.65/1.6 stage), so it switches close
to where its input crosses its threshold, and its threshold sits a little below mid-supply (wp = 4
rather than 3 wn). That cancels most of the rest at tt. At ss refi still lags fbi by about 10 ps.
Stages two and three see identical edges and give both core inputs the same edge of about 40 ps.

The core is sized for matching only where a pulse edge passes. The start edge runs from refi
through n1's PMOS on refi (2 um) to node a and through n8's NMOS stack (3 um) to ub. The end edge
runs from rd through n8's PMOS on rd (2 um) to ub. Under mismatch (30 samples, tt) the n8/n9
stacks and the output stages made most of the 6.6 ps sigma of the UP/DN skew when they were at
1.5 um and 0.65 um, and the sized-up core gives 3.4 ps. The latches (n2/n3, n5/n6) carry no pulse
edge and stay minimum, which pays for the rest in current. The reset NAND4 at 1.5/0.65 um loads
a, b, d and e less.

The reset pulse (UP and DN both on) must be at least 150 ps at ff_cold and at most 500 ps at ss,
and benches/pfd.sp prints it. Four inverters of about 25 ps each at tt follow the reset NAND4, and
with the core's own gate delays the pulse is about 285 ps at tt. With L = 0.3 um in the chain it
was 570 ps. The last inverter is 1.3/2.6 um because rd drives the wider n8/n9 PMOS, and with a
minimum one the pulse was 330 ps at tt and 463 ps at ss_cold.

Each output and its complement leave the core through paths of equal delay, so that a pump switch
and its complement move together (skew of 10 ps at most). up and dn go through three inverters,
upb and dnb through an always-on pass gate and two inverters, the pass gate standing in for the
first inverter's delay. ub and db must see the same load. The pass gates stay minimum because a
1.3/2.6 um one on ub alone put 8 ps between ub and db.

The pump loads the four outputs unequally. upb carries the UP and floor switches (about 16 fF), up
two 2 um PMOS switches, dn and dnb two 1 um NMOS switches. Dummy gates give up and dn the same
devices (both switch types on each), so their drivers match at every corner. The drivers are 4/8 um
on up and dn, 7/22 um on upb and 4/12 um on dnb. Steep edges make the switches' timing depend less
on their thresholds, which move with temperature, and upb's pull-up and dnb's driver set the
offset's centre. With these drivers the spo bench's spread over the corners fell from 65 to 26 ps.
The wire loads are estimates, about 20 um of metal 1 on each core node (0.1 fF/um with fringe) and
about 50 um from each output to the pump's switches.

### cells/lf.spice

The filter is R in series with C1 from vc to vss, with C2 across them, b = 1 + C1/C2. Above the
zero the crossover follows R (fc is about Icp R KVCO / (2 pi N)), so R is what the fast corner's
sampling lag (e^(-sT/2), 16 degrees at 2.9 MHz) caps. The zero's time constant R C1 sets the
phase's settling tail whatever KVCO is, so it is held short at the high passive corner. b = 34
puts the pole far enough above fc that it costs 3 to 5 degrees. The table in the netlist is the
model bench's own (R, C1 and C2 fitted to an AC run of this netlist at each corner, KVCO at the
lock point). The margin is thinnest at ff_cold (52.6 degrees) because KVCO spreads 2.55x over the
corners, and at the crossing ss, -40 C, passives low, 1.62 V (50.6 degrees), where fc is low and
the zero high.

R is res_high_po with w = 1 um and l = 20.7 um: 325 Ohm/sq over about 21 squares plus two heads,
7.1 kOhm at tt. C1 is 14 cap_mim_m3_1 units of 36 x 36 um (2.61 pF each) with the bottom plate on
vss, 36.6 pF at tt. C2 is one 23 x 23 um unit, 1.1 pF. R C1 is 0.26 us at tt and 0.34 us at
ss_hot. The 30 fF on vc stands for about 300 um of metal 2 from the pump to the filter and the
VCO.

### benches/cp.sp

Two copies of cp and ea share one swept vc source, each through its own 0 V ammeter. Copy a has UP
and DN both on, as in the reset pulse when the pump's matching acts, and its net current
I_up - I_dn flows out of vc_a into the source. No current is steered into rep there, so its servo
sees only the replica, as with both switches on in the loop. Copy b has DN on and UP off, so I_dn
flows from the source into vc_b. Its UP current is steered into rep and moves that copy's vgp, but
the DN source is a plain mirror of ibias and does not see it. We take I_up as copy a's net current
plus copy b's I_dn at the same vc. The switch inputs are driven at DC from vddd or 0 V through
1 kOhm, about the PFD's output resistance, and ibias is 10 uA into the pin with 10 MOhm in
parallel, as the SoC's bias.

| Figure | Meaning |
|---|---|
| mismatch_pct | (I_up - I_dn) / I_dn x 100, signed, at the point of largest magnitude for vc from 0.5 to 1.3 V |
| i_up_min_ua | least I_up for vc from 0 to 0.5 V (the start-up floor), nominal run only |
| i_up_ua, i_dn_ua | I_up and I_dn at vc = 0.9 V |
| i_cp_ua, i_ea_ua | supply currents of copy a's cp and ea at 0.9 V (cp's includes the 5 uA it sources into ea's ib pin) |
| i_supply_ua | the sum of i_cp_ua and i_ea_ua |

The nodesets are explained in "cp bench: gmin stepping at every point" above. The start-up sweep
runs in the nominal run only, because no row reads it under mismatch.

### tests/make_cases.py, tests/test_measure.py, tests/test_model.py

`python3 tests/make_cases.py` (or `make cases`) writes the known-answer records into tests/cases/
with the layout that benches/loop.sp writes with wrdata, a header of vector names followed by time
and the vectors. The records are generated, so a change is made in the script and the script is
run again. Edges are trapezoids with 40 ps ramps at 1.8 V. A small N (4) at 32 MHz over 64
reference cycles keeps the files small while the counting is the same as at N = 28. The gzip files
are written with mtime 0, so the same inputs give the same bytes. Each case's known answer is
asserted in tests/test_measure.py.

At lock an `out` edge sits within a few ps of each ref edge. The straddle and wrong-ratio cases put
one 2 ps before or after each ref edge in turn, where a count window opening at the ref edge would
see N + 1 and N - 1 edges in turn. In slow_tail the mean over the last 16 cycles is about 33 ps
while the final offset is 37 ps, which checks the tail fit. tests/test_model.py checks the model
against closed forms: the phase margin and step response of L(s) = K (1 + s tau) / s^2, the
filter's step against an ODE solver, and the offset that charge balance gives for a known current
mismatch or reset charge.

### benches/spo.sp

The bench finds the static phase offset of the PFD, pump and filter with vc held at this corner's
lock voltage. It first finds that voltage on a VCO loaded as in the loop (the first divider cell on
ck and 50 fF on out). The VCO runs at 0.8 V and at 1.0 V, and one secant step on f(vctl) = 28 x
32 MHz = 896 MHz gives the third point. The frequency is taken over 10 periods of ck, from its 3rd
to its 13th rising edge. The runs change only vctls, so they need no reset. The first run is 19 ns
long, since 10 periods end near 17 ns at 740 MHz, the second ends 1 ns after the first one's last
edge and the third is 16 ns long. A run too short for 10 periods reads f = 0, which falls outside
the lock window (880 to 912 MHz) and makes the bench print spo_ps = 9999.

The charge runs preset the filter to that voltage (.ic) and drive ref at 32 MHz (200 ps edges
through 50 Ohm) and fb with a pulse shaped like the divider's mo1 (one VCO period, 1.1 ns, with
120 ps ramps through 200 Ohm). The net charge into the filter is read through a 0 V source under
it, from 4 ns before the ref edge to 16.25 ns after. We run two offsets, fb 40 ps early and 40 ps
late, and the second moves only fb's edge by alter, so it needs no reset. spo_ps is t(fb) - t(ref)
at the PFD's pins at half vddd where the line through the two points crosses zero charge. Its
slope is the effective pump current i_eff_ua, and a slope below 20 uA is taken as no pump gain.
floor_en_v is the mean voltage on the gate of the start-up floor's enable over the first charge
run, which is 0 V when the floor is off. Under mismatch a run is one sample.

### benches/vco.sp

One copy of the VCO runs at each control voltage in turn, 0.5 to 1.3 V by 0.1 V and then vdda, set
by alter. It is loaded as in the loop. vc comes from a DC source through 10 kOhm with the loop
filter on vc (the pump's output resistance is far higher, and 10 kOhm keeps the node's DC exact).
ck drives the first divider cell (div23t with mi high and p = 0, as at N = 28), whose outputs each
see an estimated 5 fF for the next cell's clock input, plus the 5 fF ck wire of the top level
(cwck in cells/hogback.spice). out drives 50 fF. nb comes from its own copy of the pump's ibias
diode. Everything is fed from vdd alone, and the vco rows set vdd and temperature.
The supply current is sensed on the copy's vdd port, while the bias diode is fed from vb outside
it, so i_vco_ua includes the buffers but not ibias.

The frequency is taken over 10 periods of ck, from its 6th to its 16th rising crossing of vdd/2.
Each run ends 1 ns after the previous, slower point's 16th edge, and the first allows 560 MHz. A
run too short for its edges prints -1 for its frequency. The step bound is 8 ps. Ten copies side
by side ran at 6.4 ps a step, and one copy with a 10 ps bound read the fastest points up to 0.8 MHz
lower.

| Figure | Meaning |
|---|---|
| f_lo_mhz, f_hi_mhz, f_vdda_mhz | frequency at vc = 0.5 V, 1.3 V and vdda |
| v_lock_v | vc where f = 896 MHz (N = 28), linear between the two points that bracket it |
| kvco_ghz_per_v | slope of that 0.1 V segment |
| i_vco_ua | mean supply current, interpolated the same way |
| f06_mhz to f12_mhz | the curve at 0.6 to 1.2 V, for the table |

Without a bracket across 896 MHz, v_lock_v, kvco_ghz_per_v and i_vco_ua all print -1.

### benches/pfd.sp

ref is 32 MHz with 200 ps edges through 50 Ohm. fb is a pulse shaped like the divider's mo1, one
VCO period wide (1.1 ns at lock) with 120 ps ramps (about 100 ps from 10 to 90%) through 200 Ohm,
about the divider's output driver. Its 50% point is offset from ref's by toff, and the 40 ps in its
delay aligns the 50% points of the 200 ps and 120 ps ramps. The PFD drives the pump's switches (cp
with its error amplifier, biased as in the loop) and the filter, preset to 0.9 V.

Run 1 has the edges aligned, so both pulses last the reset time. It gives the reset widths, the
UP/DN skew and the skews between each output and its complement. i_pfd_ua is the mean vddd current
over one reference cycle. wdiff_ps is the time upb is low less the time dn is high, the PFD's own
share of the pump's offset. In run 2 ref leads by 1 ns, so UP lasts the lead plus the reset and DN
the reset alone, and ref_lead_ps is UP's width less DN's. In run 3 fb leads by 1.5 ns, a different
amount so that a swap of UP and DN shows, and fb_lead_ps is DN's width less UP's. Runs 2 and 3
move only fb's edge by alter, so they need no reset, and they end after the second cycle's pulses.
Each run prints its figures from its own measures, because a plot's vectors end with the next run.

Edges are taken in the second reference cycle (td = 36 ns, 34 ns with fb leading), not counted
from 0, because under mismatch the core's latches can start either way. Every measure is preset to
a value that fails its figure, so a measure that fails leaves no stale or passing number. Start
times are preset to 1 s and end times to 3 s, a width of 2 s, and dn's start to 2 s. The core
starts idle (a = d = 0, which holds ub = db = 1). Otherwise, with ref leading by 1 ns, a core that
starts with DN set has its first ref edge only clear it, and every later fb edge then sets DN for
a whole cycle (ref_lead_ps read -30258 in 2 of 30 samples at tt).

### benches/divmax.sp

The bench checks that the divider chain follows the VCO at its fastest, with vc at the rail. The
VCO's control voltage is vdda through 10 kOhm with the loop filter on vc. It drives the chain
(div23t and then three div23s) as in cells/hogback.spice, with its 5 fF ck wire, and fb = mo1 with
its 15 fF wire into the PFD, whose ref is held low through 1 kOhm. The VCO's out drives 50 fF. The
program bits come from DC sources through 1 kOhm, standing for the N controller's outputs. The
VCO is fed from vdd, the chain from its own vddd supply so that its current can be read, and the
PFD load from another.

Run 1 sets N = 16 (p3..p0 = 0000, every cell dividing by 2) and run 2 sets N = 31 (1111, every
cell dividing by 3). After the first fb period, which is left for settling, the rising edges of ck
between successive rising edges of fb are counted over four fb periods. A period whose count is
not N, or whose fb edge was not found, is a miscount. Each run lasts 6.5 fb periods plus 3 ns.
Run 2 uses the frequency run 1 measured, and run 1 assumes at least 1.1 GHz because the vco
bench's slowest point at vc = vdda is 1.13 GHz (ss, 85 C, 1.62 V). A slower VCO shows as
miscounts. The chain's mean vddd current is read over run 2's four counted periods, where every
cell divides by 3, with the VCO at vc = vdda, so this figure scales with the VCO frequency and is
for information. (Until commit 1e6750f a third run at N = 28 read it; it checked nothing else and
cost a fifth of the bench.)

| Figure | Meaning |
|---|---|
| miscounts | miscounted periods over both N |
| f_vco_mhz | VCO frequency from ck in run 1 |
| ratio_16, ratio_31 | ck edges over the four counted fb periods, divided by 4 |
| i_chain_n31_ua | mean vddd current of the chain over run 2's counted periods (N = 31) |

## ea bench: operating points (review Y7)

**Which case fell back, and why.** ff_cold with UP and DN on at vc = 0.5 V. ngspice's default
start failed Newton in every case: all 24 points (six cases, four corners) went through gmin or
source stepping. In this one case dynamic gmin, true gmin and source stepping all failed, and
ngspice fell back to a transient. That transient stopped while the filter was still charging
(1 MOhm from vset into about 45 pF of C1, C2 and Cf, a time constant of about 45 us). It left vc at
0.346 V with 154 nA still flowing in through the 1 MOhm. vz sat 1.15 mV below vc and innf 1.25 mV
below. That cannot happen at DC, where the capacitors carry no current. The NMOS pair's tail sat
at 0.9 mV, which left its current source no headroom. The crossover was 2.02 MHz and the margin
read 74.9 deg.

At the true point vc is 0.5007 V, tn 37 mV, the crossover 3.29 MHz and the margin 67.5 deg. A
transient run that starts at vset = 0.346 V and steps vset to 0.5 V ends 400 us later 1.7 uV from
that point in vc (0.3 uV in vgp). The crossing ff_cold_high had the same fault in the same case:
vc sat at 0.427 V and the margin read 80.9 deg, against 77.9 deg at the settled point.

**Fix.** benches/ea.sp now sets nodesets on ibias, ibea, vc, rep, vgp and vgpe, on ten nodes inside
xea (tn, tp, xa, ga, gb, fa, fb, vbp, vcn, vcp), and on the same ten nodes plus ib2 for xea2. The
values come from the solutions at vc = 0.9 V (UP and DN off, cp and ea extracted) at tt, ss_hot,
ss_cold and ff_cold. tn and tp move with vc (0.85 and 0.8 V/V), and tp stops at vdda.
- Lines through tt, ss_hot and ff_cold, as in benches/cp.sp, converge at those three corners.
  At ss_cold, five of the six cases still stepped. ss_hot and ss_cold share 1.62 V, and their
  points differ by up to 0.18 V (vgp 0.914 against 0.739 V, vbp 0.841 against 0.695 V). Each line
  therefore has one slope below 1.8 V and one above, and at 1.62 V it passes through the mean of
  the two ss corners.
- The seven amplifier nodes of benches/cp.sp alone were not enough. ss_cold and ff_cold still
  stepped, and ff_cold with UP on at 0.5 V still fell back to a transient.
- xea2, the overlap amplifier, is solved in every operating point, so it needs its own nodesets.

The ngspice logs (run.log in each corner's folder) now show all 30 analyses before pm_deg
converging by Newton, at the four corners and at the five crossings. That is five for each case:
an op, two ac at 0.01 Hz and the two ac sweeps. None went through gmin stepping or source
stepping, and none fell back to a transient operating point.

**Two checks in the bench.**
- *The operating point must be a DC solution.* Each case first runs op and reads vc, xlf.vz and
  xea.innf. If vz or innf lies more than 1 uV from vc, the case prints a note and -180. At a Newton
  point the three are equal to all printed digits. The unsettled point above was 2.4 mV off.
  Without its nodesets, the bench fails that case this way. The bench also prints vc_<state>_<vc>,
  the vc at which each margin is read.
- *A servo with swapped inputs must fail.* With the nodesets, such a servo balances. This is the
  fault ea_inputs_swapped, tried with the pairs' gates swapped in the extracted ea. At ff_cold its
  six cases then read 242 to 271 deg, which would pass ea_pm. Before the nodesets, the same servo
  latched (loop gain 0.005 or less) and read -180.
  - Each Tian run now adds one ac point at 0.01 Hz, which gives T(0) (printed as
    t0_<state>_<vc>). T(0) below -1 puts a closed-loop pole on the positive real axis. Such a case
    prints a note and -180. With the fault, T(0) is -53,000 to -289,000.
  - In the sound cases T(0) is at least +28, with three exceptions at 1.3 V with UP on: +0.63 at
    ss_hot, and -0.016 and -0.086 at the crossings fs_low_supply and ff_hot_low_supply.
  - In those three cases the UP source's loop through rset's 1 MOhm nearly cancels the replica's
    at DC ("cp: start-up floor and matching" 5). If it ever outweighed the replica's by more
    than 1, the bench's own balance would be unstable and would read -180. That would be the
    bench's set-up, not the synthesizer's, which holds vc at DC.
  - The phase at 1 kHz does not tell positive feedback apart. ss_hot with UP on at 1.3 V leads
    there by 36 deg, yet its T(0) is +0.63.

**Figures**, pm_<state>_<vc> in deg, with cp and ea extracted and lf as its schematic. "Before" is
commit 0bbe513. "After" is commits 6fb20d5 and 9033c45, which print the same figures. Both runs
used `signoff sim signoff/hogback.toml ea --corner tt,ss_hot,ss_cold,ff_cold -j 2`.

| Corner | on 0.5 | on 0.9 | on 1.3 | off 0.5 | off 0.9 | off 1.3 | pm_deg |
|---|---|---|---|---|---|---|---|
| tt before | 71.1926 | 67.9822 | 71.7491 | 91.9194 | 94.3113 | 92.3347 | 67.982 |
| tt after | 71.1926 | 67.9824 | 71.7484 | 91.9194 | 94.3113 | 92.3348 | 67.982 |
| ss_hot before | 74.4885 | 73.2374 | 96.0952 | 93.6387 | 96.5126 | 87.0508 | 73.237 |
| ss_hot after | 74.4885 | 73.2374 | 96.0949 | 93.6387 | 96.5126 | 87.0508 | 73.237 |
| ss_cold before | 82.7083 | 80.2435 | 77.7671 | 96.3926 | 99.2636 | 90.0582 | 77.767 |
| ss_cold after | 82.7079 | 80.2404 | 77.7672 | 96.3929 | 99.2664 | 90.0582 | 77.767 |
| ff_cold before | 74.9148 (transient point) | 62.0719 | 64.7920 | 89.5223 | 90.3609 | 90.5861 | 62.072 |
| ff_cold after | 67.4564 | 62.0719 | 64.7920 | 89.5223 | 90.3609 | 90.5861 | 62.072 |

Apart from the wrong point, no figure moved by more than 0.004 deg, and pm_deg did not change at
any corner. With UP on at 1.3 V, ss_hot reads its margin at vc = 1.363 V, because 63 nA of net UP
current flows out through the 1 MOhm. That is a settled DC point, and it was the same before.

**Crossings**, after, `signoff sim crossings/crossings.toml ea --corner ss_cold_low,
ff_hot_low_supply,sf_low_supply,fs_low_supply,ff_cold_high --samples 0 -j 2`:

| Crossing | on 0.5 | on 0.9 | on 1.3 | off 0.5 | off 0.9 | off 1.3 | pm_deg |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 74.88 | 70.13 | 73.42 | 90.17 | 91.04 | 85.52 | 70.13 |
| ff_hot_low_supply | 60.37 | 58.73 | -180 (no gain) | 85.38 | 86.57 | 83.93 | -180 |
| sf_low_supply | 72.30 | 72.46 | 77.88 | 92.94 | 94.19 | 86.70 | 72.30 |
| fs_low_supply | 69.81 | 64.06 | 134.89 | 89.99 | 91.83 | 85.74 | 64.06 |
| ff_cold_high | 77.91 (was 80.91) | 75.09 | 76.84 | 98.21 | 101.87 | 100.95 | 75.09 |

All other crossing figures moved by at most 0.006 deg.
- ff_hot_low_supply with UP on at 1.3 V has a loop gain of 0.118 at 1 kHz and a peak of 0.47
  (known, "Crossings" 1). Its vc sits at 1.451 V.
- Because the failed measure feeds other figures, signoff voids that run ("not measured") instead
  of judging the printed -180.
- fs_low_supply's 134.9 deg at 1.3 V is read around a vc of 1.424 V, with T(0) = -0.016. The
  margin comes from a bump in the gain that falls through 1 at 0.22 MHz.
- At ff_hot_low_supply with UP on at 0.9 V, the margin is 58.7 deg, under 60. It was the same
  before.

**Left open.**
- The overlap sweep (dc vcm) still gmin-steps some of its points: 6 of 37 at tt, 1 of 33 at ss_hot,
  3 of 33 at ss_cold and 15 of 40 at ff_cold, where before it stepped every point. Each point is a
  DC solution and none is a transient one. Its gm figures are unchanged (gm_max_us 89.066 against
  89.068 at ss_cold). At ff_cold, splitting the sweep at 0.9 V put every stepped point below
  0.9 V, and a larger itl2 did not help.
- benches/cp.sp, whose lines pass through ss_hot, gmin-steps every solve at ss_cold: 39 of 39 in
  `signoff sim ... cp --corner ss_cold --samples 0`, with its figures met. The cause is the same as
  above. That bench is not this block's.
- ss_hot's ea_pm case with UP on at 1.3 V reads 96.1 deg with T(0) = +0.63. The bench's low DC
  gain there is known ("cp: start-up floor and matching" 5).
- The datasheet's plot (docs/ea_gain.png) draws only the off 0.9 V case, so it does not change.

## Divider chain at the rail (review Y6, Z4)

Runs: `signoff sim crossings/crossings.toml divmax --corner C --samples 0`, `signoff sim
signoff/hogback.toml divmax --corner C`, and benches/divchain.sp (run through a scratch configuration
that adds it as a bench; it has no entry in signoff/ yet). Cells of commit 86ba4fb, bench as committed
with this note. All figures on the schematic.

1. **divmax missed 8 periods at ss_cold_low** (VCO at vdda 1352 MHz, commit 0bbe513): fb made no
   second rising edge at N = 16 or 31. The failing edge is cell 2's mo (m2) rising into cell 1's
   latch M. In the divmax deck at N = 16: c1 rises at 10.765 ns; cell 2's ckb falls 87 ps later, its
   qb rises through the 0.64 um slave PMOS stack 260 ps after that, q falls 156 ps later and m2 rises
   through the NOR's PMOS stack at 11.417 ns, 650 ps after c1. Cell 1's mb starts to fall at
   11.523 ns, after q1 has fallen (qb1 rises at 11.510 ns), and the keeper restores it: m1 and that
   fb pulse are lost. Cause: the mo/mi loop between cells 1 and 2 must close within one VCO period
   (from c1 rising to cell 1's latch M closing), and cell 2's mo came four gates after its clock,
   three of them slow PMOS edges. The cells' own sweeps (a pulse into one cell) never closed this loop.
2. **The chain's real limit** (divchain, old cells): 1288 MHz at N = 16 and 31 at ss, -40 C, 1.62 V,
   the same at ss_cold and ss_cold_low since the chain has no kit passives; 2204 MHz (N = 16) and
   3991 MHz (N = 31) at tt; 5632 MHz at ff_cold. ss_cold passed divmax at 1252 MHz with 3% to spare.
3. **Fix, in the order tried** (limit at ss_cold_low, N = 16, scratch runs):
   - div23s's slave A drives q from ma, so q falls through the ci NMOS at once and mo rises one NOR
     later: 1400 MHz. The failing edge moved to m2 falling: q2's rise waits for ckb and the PMOS
     stack, and cell 1's 0.42 um latch M PMOS stack then took 226 ps to raise mb.
   - cell 1's latch M stack 1/0.65 and m inverter 0.84/0.65, cell 2's mo NOR 1.5/0.65: 1704 MHz.
   - slave A's own clock inverter (0.84/0.42, driving xmasp2 and xmaln2 only), its PMOS stack 1.6 um,
     the NOR's NMOS 0.84 um, cell 1's latch M PMOS 1.5 um and co inverter 2/1: 2204 MHz.
   - master A's PMOS stack at 1.2 um failed at 1.9 GHz: the next loop, cell 3's mo into cell 2's
     latch M, lost m3's fall (mb2 rose 361 ps after it through the 0.42 um stack, after q2 had
     fallen), since cell 3's clock now comes two inverters after cell 2's q. Reverted; cell 2's latch
     M stack 1/0.65 and its qb and co inverters 1/0.65 instead: 2135 MHz (scratch), 2128 MHz (bench).
4. **Result** (divmax: VCO at vdda, miscounts; divchain: limit at N = 16 and 31; rule R3 asks
   fVCO(vdda) / limit <= 0.8):

   | corner | fVCO(vdda) MHz | miscounts | limit N=16 MHz | limit N=31 MHz | fVCO / limit |
   |---|---|---|---|---|---|
   | tt | 1580.6 | 0 | 3485 | 3485 | 0.45 |
   | ss_hot | 1132.8 | 0 | 2349 | 2408 | 0.48 |
   | ss_cold | 1251.9 | 0 | 2128 | 2181 | 0.59 |
   | ff_cold | 2194.4 | 0 | 4922 | 4922 | 0.45 |
   | ss_cold_low | 1352.0 | 0 | 2128 | 2181 | 0.64 |
   | ff_hot_low_supply | 1435.9 | 0 | 3485 | 3572 | 0.41 |
   | sf_low_supply | 1369.6 | 0 | 2635 | 2701 | 0.52 |
   | fs_low_supply | 1264.8 | 0 | 3317 | 3236 | 0.39 |
   | ff_cold_high | 1952.3 | 0 | 4922 | 4922 | 0.40 |

   N = 27, 28 and 29 at ss_cold_low (scratch): 2181, 2128 and 2181 MHz. ff_cold's limit fell from
   5632 to 4922 MHz with the heavier nodes; it is still 2.2 times the VCO there.
5. **Pass windows above the limit.** Near the limit the count can fail at one frequency and pass
   5% higher (tt, N = 16: miscount at 3572 and 3722 MHz, pass at 3954 MHz). A coarse search with
   bisection read 2282 MHz where the 2.5% grid reads 2128 MHz, so the bench keeps the first
   miscount on its grid, never a bisection.
6. **Race in cell 2's master A.** While ci and ckb overlap high, master A still pulls down, and qb
   now rises one slave and one inverter after ci. Worst margin from ckb's fall to qb's rise 62 ps at
   ff_cold (3.3 GHz, N = 16), where ma dips to 1.75 V of 1.98 V and holds.
7. **Cost.** At tt, N = 28, 896 MHz (VCO-shaped clock, a supply for each cell): div23t 36.4 to
   41.0 uA (budget 120), div23s 17.5, 9.4, 3.7 to 23.3, 12.2, 4.6 uA (30.6 to 40.2 uA, budget 60),
   about +26 uW in the loop's 0.93 mW. fb: the driver and its load are unchanged, 10-90% rise
   101.3 to 101.7 ps, fall 78.3 to 78.9 ps; its delay from ck's rising edge 247.7 to 258.4 ps
   (+10.7 ps, the 2/1 co inverter on qb1). The pfd bench (fb from a source) reads as before at tt:
   1002.4 / 1504 / 289.9 / 0.38 ps.

### benches/divchain.sp

The chain as in cells/hogback.spice with fb's 15 fF wire and 10 fF for the PFD's input, program
bits through 1 kOhm. The clock is a trapezoid with a third of the period in each edge, standing for
a ring node, through copies of the VCO's ck buffers (1/0.5 and 2/1) and the 5 fF ck wire, so ck has
the VCO's own edges at any frequency. At N = 16 and 31 the frequency starts at 0.8 GHz and rises by
15% to the first miscount, then from the last pass by 2.5% to the next. Each run is 6.5 fb periods
and 2 ns; the ck edges in the 2nd to 5th fb periods must each count N, and a run with fewer than six
fb edges is a miscount (counted before any meas, so no meas fails). About 9 to 14 minutes a corner.

| Figure | Meaning |
|---|---|
| flim16_mhz, flim31_mhz | highest frequency on the grid below the first miscount, N = 16 and 31 |
| flim_mhz | the lower of the two |

## Loop at N = 27 and 29, and from the rail (review Y2, Y6)

`make ratios` and `make rail` at commit c1054cc (the filter of lf 2, the divider of "Divider chain
at the rail", the N controller in the deck; cp and ea extracted, the rest schematic), once outside
CI. Each deck is benches/loop.sp with its `nsel` or `vstart` line changed; the controller starts at
p = 1100 and takes N from the pins after its synchronizer.

| run | corner | lock time | spo_ps | spo_drift_ps | power |
|---|---|---|---|---|---|
| N = 27 | ss_hot | 2283.35 ns | -7.1 | 0.111 | 0.78 mW |
| N = 27 | ss_cold | 2314.6 ns | +5.2 | 0.142 | 0.74 mW |
| N = 27 | ff_cold | 1533.35 ns | +10.8 | 0.006 | 1.12 mW |
| N = 29 | ss_hot | 2252.1 ns | +7.4 | 0.115 | 0.83 mW |
| N = 29 | ss_cold | 2283.35 ns | +7.5 | 0.095 | 0.78 mW |
| N = 29 | ff_cold | 1564.6 ns | +11.5 | 0.008 | 1.17 mW |
| N = 28 from vc = vdda | ss, -40 C, passives low, 1.62 V | 1689.6 ns | +2.8 | 0.007 | 0.76 mW |

Every run ends locked with exactly N out edges a cycle and its phase settled (at most 0.142 ps a
cycle against the 0.25 of spo_settled). N = 29 at ss_cold, unsettled at 1.03 ps a cycle in the
review's run, now drifts 0.095. The loop started at the rail at the crossing where the old chain
miscounted (42 out edges a cycle for 4 us in the review's run) comes down and locks.

## N controller in the decks, second attempt

Commits a799d1f (controller back in the top level, loop and nsel decks) and 26a4957 (shorter
nsel). Every figure is on the schematic with cp and ea extracted, as the benches run, one thread,
on a machine shared with other runs (so wall times vary by about 30%).

1. **The divider saw p = 0000 at the start.** d_cosim sets its outputs to logic 0 when it
   initialises, and a dac bridge gives its logic-0 level until the logic's first event (0.9 ns).
   Fix (a799d1f): tb/nctl_cosim.sv gives p3 and p2 out inverted and their bridge maps logic 0 to
   vddd, so the divider sees p = 1100 from the operating point on, as rst_n held low through
   power-up gives the real block; after the first event the lines carry the logic's own value. A
   300 ns copy of the loop deck at tt: p3 = p2 = 1.8 V, p1 = p0 = n_err = 0 at t = 0 and
   throughout; against the deck without the controller (0bbe513) the seven fb edges are 2.5 to
   3.4 ps later and vc within 0.86 mV (0.3458 against 0.3457 V at 299 ns). With the controller's
   clock pin (2.2 fF on fb) added to the deck without it: within 0.41 ps and 0.19 mV.
2. **At ss_cold the loop still took the first attempt's path, and p was not its cause.**
   `signoff sim ... loop --corner ss_cold` at a799d1f: lock 2783.35 ns, offset unsettled (9999,
   30.2 to 11.2 ps over the last 16 cycles), vc 0.627 V at 0.5 us, the first attempt's figures.
   The latches of the PFD and the divider have several DC solutions and the operating point picks
   one by the solver's path: without the controller (p through 1 kOhm from the pins) the PFD starts
   with UP high, with the bridges with DN high, and c2, c3, m4 and c4 differ. At tt both give the
   same state. 4 us runs at ss_cold (scratch copies of that deck):

   | deck | start | lock | offset |
   |---|---|---|---|
   | without controller (CI) | UP high | 2627.1 ns | +14.6 ps |
   | with controller, nodesets at the other deck's operating point | UP high | 2627.1 ns | +13.3 ps |
   | without controller, p from DC sources | DN high | 2752.1 ns | 9999 (1.15 ps a cycle) |
   | with controller (a799d1f) | DN high | 2783.35 ns | 9999 (1.26 ps a cycle) |

   The controller does not change the result; where the loop starts does. The first attempt's
   note (N controller, 1) blamed p = 0000, wrongly. Open: the offset at ss_cold is not settled at
   4 us from the DN start, with or without the controller, so spo_lock is missed at ss_cold with
   these commits. Fixing it needs settling margin from either start, or a start the bench states
   and defends. Picking the start that passes is not a fix.
3. **With p at 1100 from the start, the loop deck could not tell a dead controller.** The wrapper
   also sends back rst_n as the logic sees it (`live`, high from 6.1 ns). The loop deck stops
   unless live ends high and p held 1100 over the whole run. On a small test deck the check
   stopped with p3 and p2 not inverted. A missing nctl.vvp made ngspice 45 print "Unable to open
   input file" and then hang (killed after 60 s), which signoff fails on.
4. **nsel took 35 min.** nsel27.txt must reach 1.5 us (the post-script's --tstop), so only the
   N = 29 part can be cut. The controller takes a new N at the fourth fb edge after the pins
   change, so a change at 1.51 us reached p at 1.627 us. The pins now change at 1.39 us (between
   the fb edges at 1.377 and 1.408 us), p changes at about 1.503 us, just after nsel27.txt ends,
   and the run ends at 3 us instead of 3.5 (26a4957). A preset nearer N = 27's lock voltage
   shortens nothing while that record must reach 1.5 us.
5. **Figures at tt** (`signoff sim signoff/hogback.toml loop|nsel --corner tt`):

   | run | commit | figures | wall |
   |---|---|---|---|
   | loop without controller | 0bbe513 | 2283.35 ns, +13.56 ps, 0.9314 mW, vc 0.83202 V | 30.6 min |
   | loop with controller | a799d1f | 2283.35 ns, +12.83 ps, 0.9316 mW, vc 0.83202 V | 29.2 min |
   | nsel, 3.5 us | a799d1f | 0 miscounts, 68.4 ppm; N = 29 settled in every cycle from 2.596 us | 30.5 min |
   | nsel, 3 us | 26a4957 | 0 miscounts, 133.7 ppm; 21 and 16 settled cycles at the end (8 counted) | 21.5 min |

   The offset moves by 0.7 ps from the clock pin's load. The 0.5 us cut is about 4 min at either
   run's pace, and the rest of the gap is the machine's load. The power excludes the controller,
   which runs in Icarus (29.1 uW from the flow, nctl_power). The 300 ns tt copy took 158 s of CPU
   with the controller against 154.5 s without, under the same load. Its wall time was 3:02
   against 2:38: ngspice ran at 88% of a core while it handed steps to Icarus's thread.
6. **With the filter of lf 2 the DN-high start settles.** The same deck with the shorter R C1 and
   the faster divider (`signoff sim ... loop --corner tt,ss_hot,ss_cold,ff_cold` at commit 5363ed8)
   starts with DN high at ss_cold, the start that failed above, and locks in 2314.6 ns with an
   offset of +6.7 ps drifting 0.128 ps a cycle (spo_settled's bound is 0.25). The UP-high start
   was not run again with the new filter; it settled sooner than the DN-high start with the old
   one. The first attempt's cause (p = 0000, N controller 1 above) is corrected by item 2.

## CI of commit 3ec2760

`.ci/run` on a clean clone with an empty HOME, 8 cores: 3206 s, 260.3 core-minutes, exit 0;
hogback SIGNOFF OPEN (spo_mismatch and the model's agreement goal, both in signoff/pending),
cpcore SIGNOFF PASS, the four planted faults caught (lf_resistor_decade against the new filter).
With the N controller in the loop: lock 1564.6 to 2314.6 ns, offset +6.7 to +11.3 ps, drift at
most 0.128 ps a cycle (ss_cold), power 0.957 mW at tt; nsel 0 miscounts; divmax 0 at every
corner; loop_pm 52.6 to 58.4 deg; ea_pm 60.67 deg worst (ff_cold). Bench minutes summed over
runs: loop 150.7, spo 50.5, nsel 26.7, model 10.1, divmax 7.4, cp 7.0 and 6.0, vco 3.1, pfd 1.9,
flow 1.3, ea 0.3.

## The spo bench against the loop (review Y10)

Without mismatch the bench read ss_cold 20.9 ps below the loop's settled offset (bench -14.14,
loop +6.72 ps; tt +10.41 against +10.81, ss_hot +11.74 against +7.58, ff_cold +7.58 against
+11.35; `signoff sim ... spo --samples 0` at 771ab75, extracted core, against the loop records
of the CI run of 3ec2760).

1. **The pump carries state from cycle to cycle** (the main cause, about +25 ps at ss_cold). A
   three-cycle run at ss_cold with every node saved showed nd1 (between the DN switch and the
   always-on xsddm, whose gate drive is about 0.67 V there) recovering over the whole period:
   0.910 V before each edge against 0.952 V at the operating point. The floor's floating nf2
   (between xmfsw and xmfen, enable off) climbs 1.00, 1.57, 1.70, 1.73 V over the cycles. The
   charge per cycle settles by the third or fourth (-1.63, -2.90, -3.22, -3.26 fC with fb 40 ps
   early); the servo's state hardly moves. A single charge run from the operating point has
   none of this.
2. **fb's edge.** The loop's fb is div23t's mo on the top's fb wire, 10 to 90% in 107, 142, 148
   and 84 ps (tt, ss_hot, ss_cold, ff_cold), not a fixed 120 ps ramp. The recorded edge played
   into the old bench moved ss_hot to +7.6 ps and ss_cold by -7 ps.
3. **Integration method**, about 1 ps: the loop runs Gear.

Fix (benches/spo.sp, commit 61c5a7f): fb from a copy of div23t's output path (qb pull-up, NAND,
4/2 driver, the top's 19 fF), within 0.2 ps of the loop's edge from 10 to 90% at tt, ss_cold and
ff_cold, its delay read in the first VCO run; four reference cycles a charge run with the charge
of the last full period (a fifth moved 0.15 ps); Gear with a 100 ps bound in the charge runs (10
ps gave the same figure within 0.5 ps at three times the cost); the VCO search over 4 periods in
runs of at most 10 ns (vlock moves the offset by 0.005 ps a mV). After, same runs: tt +9.82,
ss_hot +5.74, ss_cold +5.03, ff_cold +11.48 ps against the loop's +10.81, +7.58, +6.72, +11.35:
within 1.9 ps at every corner. 15 to 20 s a run on one thread, as before.

4. **The shorter VCO search failed 9 of 120 mismatch samples** (tt and ff_cold, on the redrawn
   core of the next section; `signoff sim signoff/hogback.toml spo`): where the lock voltage lies
   below 0.8 V (0.73 V in tt sample 1) the secant run is slower than the first, and it had been
   cut to the first run's length, so its sixth edge never came. Fix (c8320e3): the secant run is
   10 ns like the first. 120 of 120 then gave a value.

## Contribution table at ss_cold (review Y1)

Method: a copy of the spo deck at ss_cold (the bench of 771ab75, extracted core of 771ab75, the
lock voltage of the nominal run held so that only the charge runs repeat, the kit's start-up file
that signoff writes) run once without mismatch (-14.14 ps) and once for each of 199 devices of
pfd, cp and ea with 10 mV in series with that device's gate; S = the offset's change per mV
(checked linear at -30 and +30 mV on the ten largest). Each device's threshold sigma is read from
the kit's own draws: delvto of every device in op-only copies of the 30 ss_cold samples of the CI
run of 3ec2760, less the nominal. The kit's draws are much larger than A/sqrt(WL) for short
NMOS: at 1/0.15 um the short-channel factors in the nfet_01v8 model scale the 3.356 mV um term
by about 2.8, and the draws give 23 to 29 mV (0.65/0.15: 37 mV). A first table with A/sqrt(WL)
read 15.1 ps of sigma and placed half of it. The scripts were scratch copies outside the
repository and are not committed; the figures below are their output.

| device group | devices | sigma ps | largest device (W/L um, sigma Vt mV, ps) |
|---|---|---|---|
| cp always-on series devices | 12 | 20.21 | cp.X11 1/0.15, 22.7 mV, +10.44 |
| cp DN switch pair (dn) | 2 | 10.12 | cp.X102 1/0.15, 28.8 mV, +7.91 |
| cp DN switch pair (dnb) | 2 | 8.17 | cp.X87 1/0.15, 23.3 mV, -5.86 |
| PFD upb chain (tu, ou4, oupb) | 6 | 6.22 | pfd.xou4.xp 2/0.15, 8.3 mV, +5.27 |
| PFD n9 (DN reset) | 6 | 3.88 | pfd.xn9.xp3 2/0.15, 11.8 mV, +3.79 |
| PFD n8 (UP reset) | 6 | 3.71 | pfd.xn8.xp3 2/0.15, 7.2 mV, -3.27 |
| PFD reset delay d1-d4 | 8 | 3.29 | pfd.xd2.xn 0.65/0.15, 38.1 mV, +2.26 |
| cp UP switch pair (upb) | 3 | 2.50 | cp.X54 2/0.15, 10.8 mV, +1.80 |
| PFD dn chain (od1, od2, odn) | 6 | 2.38 | pfd.xod1.xn 1/0.15, 19.0 mV, -1.77 |
| PFD dnb chain (td, od4, odnb) | 6 | 2.25 | pfd.xtd.xn 0.65/0.15, 36.7 mV, +2.03 |
| PFD fb input stages | 6 | 2.07 | pfd.xinf3.xn 1/0.15, 22.4 mV, +1.79 |
| cp UP switch pair (up) | 2 | 1.98 | cp.X26 2/0.15, 11.3 mV, -1.41 |
| PFD ref input stages | 6 | 1.80 | pfd.xinr1.xn 3/0.15, 8.4 mV, -1.18 |
| PFD n1 (ref latch) | 4 | 1.35 | pfd.xn1.xp1 2/0.15, 9.4 mV, +1.35 |
| PFD n4 (fb latch) | 4 | 1.27 | pfd.xn4.xp1 2/0.15, 10.3 mV, -1.26 |
| PFD reset nand n7 | 8 | 1.25 | pfd.xn7.xn1 1.5/0.15, 14.2 mV, +1.14 |
| PFD up chain (ou1, ou2, oup) | 6 | 0.87 | pfd.xou2.xn 1/0.15, 17.6 mV, -0.60 |
| ea other (folds, loads, bias) | 17 | 0.64 | ea.X1 8/2, 2.8 mV, +0.41 |
| cp replica P units | 5 | 0.53 | cp.X5 12/3.5, 1.9 mV, -0.29 |
| PFD latches n2,n3,n5,n6 | 16 | 0.51 | pfd.xn2.xn2 0.65/0.15, 37.6 mV, +0.32 |
| cp UP source units | 10 | 0.42 | cp.X55 12/3.5, 1.9 mV, +0.14 |
| ea input pairs | 8 | 0.34 | ea.X24 5/1, 2.5 mV, -0.17 |
| cp other (floor, bias) | 14 | 0.17 | cp.X6 2/2, 5.0 mV, -0.16 |
| cp DN source units | 20 | 0.14 | cp.X2 4/10, 0.7 mV, +0.04 |
| cp replica N units | 10 | 0.14 | cp.X43 4/10, 0.6 mV, -0.05 |
| cp bias (ibias diode, vbpc) | 6 | 0.04 | cp.X8 4/10, 0.6 mV, -0.02 |

Read: the NMOS of the DN and replica paths (the always-on series devices with their gates at
vdda, and the dn and dnb switches, all 1/0.15 um) carry 24 of the 26.3 ps. The always-on devices
hold nd near vdda - Vt while the current flows to rep, and the on path holds it at another
voltage, so their thresholds' difference is a step on nd at every switch, charge through nd's
capacitance. Sample 7 (-72.8 ps) reads -10.8 ps with the cp's mismatch turned off
(mismatch_factor = 0 in the cp subcircuit only), -74.5 with the PFD's off. Not placed: about 9 ps
in quadrature (28.2 measured against 26.3), the draws' own sampling error and the mismatch of
the resistors and MIM capacitors, which the table does not perturb.

**Attempt 9 (the ninth on this row): the DN and replica path NMOS at 2/0.5 um** (cells/cp.spice
and N_SW in layout/cpcore.py; about 5 mV of threshold sigma each). Schematic, old bench, ss_cold:
-10.46 to +3.80 ps without mismatch, and over 30 samples sigma 11.6 ps (18.2 before), mean +- 3
sigma -28.5 to +40.9 ps (`signoff sim ... spo --corner ss_cold --schematic`, commit e9ec89e's
cell on the bench of 771ab75). With the redrawn core and the mended bench (commit c8320e3,
extracted, `signoff sim signoff/hogback.toml spo`, 30 samples a corner):

| corner | without mismatch | sigma | min to max of 30 | mean +- 3 sigma |
|---|---|---|---|---|
| tt | +4.35 | 5.0 | -2.9 to +14.9 | met |
| ss_hot | +5.49 | 7.7 | -6.4 to +20.3 | met |
| ss_cold | -4.52 | 9.85 | -20.7 to +14.1 | -32.7 to +30.6 (worst) |
| ff_cold | +7.48 | 4.07 | +0.8 to +18.4 | met |

spo_mismatch is met at every corner, every sigma is under 15 ps and every mean within about 8 ps
without re-centring. ea_pm read 60.67 deg at ff_cold (unchanged) and cp_match_mismatch 3.92% at
ss_cold (the redrawn layout's figure, next section). The sizes of the UP path (PMOS 2/0.15,
about 11 mV) and the PFD's reset and upb chain are the next terms (about 6, 4 and 4 ps at
ss_cold in the table) and were not changed.

## cp layout: drain wiring (review Y1, Z3)

The extracted core carried 58, 125 and 92 fF of wiring on pd, nd and nr against 5 fF estimated:
nd's strap crossed four rows of l = 10 units laid lengthwise (about 375 of 570 um), and pd and
nd ran through the left spines to switches 50 to 100 um away.

- NMOS (commit 1305a45): the 36 units stand upright as 21 columns of two about a shared drain,
  mirrored about a centre replica column (`dPDRDBDRDDRDDRDBDRDdd`): D, R and B share a centroid
  in x, each column is its own centroid in y, dummy columns at the ends. Each drain net is one
  metal-2 strap along the drain line (nd and nr 1 um either side), and the DN switch row sits
  right above the bank. No strap had to be longer for matching.
- PMOS (commit 4399a83): the UP switch row right under the PMOS row, neighbouring UP units
  sharing a drain; pd and pr contacted over the lowest 4 um of their 12 um drains, next to their
  strap. pd was 30 fF before the partial contacts (li and metal 1 over the drains), 18.9 after.
- Read as the sum of every capacitor magic puts on the net (coupling included) in the extracted
  cp netlist (`signoff run signoff/cpcore.toml --only drc,lvs,pex`):

  | net | before (771ab75) | after (98272ec) | target |
  |---|---|---|---|
  | pd | 58.2 | 18.9 | 20 |
  | nd | 125.5 | 23.3 | 40 |
  | nr | 92.4 | 18.9 | 30 |
  | pr | 38.5 | 18.6 | |
  | rep | 22.3 | 30.8 | |
  | ibias | 253.6 | 67.0 | |
  | all wiring | 1147 | 774 | |

  cp's area went from 25,741 to 19,661 um2; DRC clean, LVS match. With the 2/0.5 um switches of
  the section above the area is 19,782 um2, DRC and LVS again clean.
- cp_match_mismatch at ss_cold, 30 samples: 3.08% before, 3.90% after on seed 1 and 3.53% on
  seed 2 (the old layout on seed 2 was not run). The extracted netlist orders its devices
  differently, so each seed hands out a different set of draws; whether the rise is more than
  that is not settled (signoff/pending, cp_match_target). tt: 2.03 to 1.96%.
- The fault patch up_unit_as_dummy was regenerated against the new script; LVS fails with it
  (`signoff run signoff/cpcore.toml --only lvs` on a patched copy).

## Run cost, continued (review Y5)

10. **nsel from a held start: a first cut, not taken.** The old deck spends about 1 us on N = 27's
    phase pull-in and 0.94 us on the step to 29 (record of the CI run of 3ec2760). A deck that
    holds vc and C1 through two 10 Ohm bench switches at a voltage from a VCO search in the deck,
    aligns ref's next edge with fb's at a stop and releases the hold, ran N = 27 and 29 in 1.2 us:
    0 miscounts, 316.8 ppm at tt (9.7 CPU-min) and 351.3 ppm at ss_cold (schematic; branch hC,
    bf749c9). Its windows are not settled (the old deck reads 10.8 ppm): the hold sits 0.1 to
    0.3% off because the VCO reads differently just after a step (f(0.8 V) 863.4 MHz 3 ns after,
    858.0 MHz at 6 ns). Two earlier tries failed: aligning refi's and fbi's rising edges put ref
    half a period off (the PFD's inputs are inverted; 8 miscounts), and 18 ns search windows were
    too short for ss_cold's 777 MHz. CI keeps the 3 us deck; the held start needs the hold's
    frequency read later, or against fb's own period, and under 50 ppm before it replaces it.
11. **divmax in two runs** (commit 1e6750f): the chain current is read over N = 31's counted
    periods and the N = 28 run is gone. tt, one thread: 74.5 to 58.7 s, miscounts 0, ratios 16
    and 31 and f_vco 1580.6 MHz unchanged; the other corners run first in CI.
12. **Looser step control stops at the reference's corners.** 300 ns copies of the loop deck:
    reltol 3e-4 and 1e-3 (with or without rshunt = 1e12, itl4 50 or 100, delmin 1e-26), reltol 3e-4
    with Sparse, and xtrtol 20 all stopped at ss_hot with "timestep too small" (a 1.25e-23 s step,
    "trouble with node vrefs#branch") at 48.875 or 64.5 ns, corners of the vrefs pulse, as was
    the earlier 95.75 ns; so the stops are at the reference source's breakpoints, not at cp.nr and
    cp.nd as this file and the tool notes had it. At tt reltol 3e-4 with rshunt took 15% off the
    iterations and xtrtol 20 12.6%; vntol 1e-5 with abstol 1e-10 ran through at both corners for 3
    to 5%. Nothing accepted. The lever left is the reference source's edges (a smooth source
    with no breakpoints, or breakpoints the step control can take), not tried.

## CI of commit 025e5d9

`.ci/run` on a clean clone with an empty HOME, 8 cores: 3368 s, 272.7 core-minutes, exit 0;
hogback SIGNOFF OPEN (the model's agreement goal only, 25.8%, signoff/pending), cpcore SIGNOFF
PASS, the four planted faults caught. spo_mismatch is met at every corner (extracted core, 30
samples): mean +5.7, +7.5, -3.1, +8.3 ps, sigma 5.00, 7.70, 9.85, 4.07 ps (tt, ss_hot, ss_cold,
ff_cold), worst mean +- 3 sigma -32.7 ps at ss_cold. The loop's settled offset against the spo
bench without mismatch (signoff sim at c8320e3, same circuit): +5.99/+4.35, +7.59/+5.49,
-2.32/-4.52, +7.87/+7.48 ps, within 2.2 ps at every corner. Lock 1595.9 to 2345.9 ns (1939.6 at
tt), drift at most 0.105 ps a cycle, power 0.959 mW, cp_match_mismatch 3.92% at ss_cold, ea_pm
60.67 deg (ff_cold), nsel 7.1 ppm. The loop cost 176.7 bench-minutes against 150.7 in the run of
3ec2760 (40 to 48 min a corner); the run is over its 200 core-minute ceiling (ci_budget).

## Run cost, second pass (review Y5)

Scratch copies of the loop deck that signoff wrote for the CI run of 025e5d9, on one thread each,
with 5 to 10 other runs on the machine; the CPU times compare settings, not machines.

13. **The divider's start was the solver's choice.** The divider has no reset, so the transient's
    operating point left its latches in whatever state Newton found. At tt the state with reltol
    1e-3 differed from the one with 1e-4 in cells 2 to 4, and the first fb edge came at 19.6 ns
    instead of 32.6 ns. Each corner's CI run also began from a different state (xd2.q high at tt
    and ff_cold, low at the two ss corners). The ring began from its metastable point, at a time
    that the first steps' numerical error set (6.30 ns at 10 ps, 6.79 ns at a 20 ps bound). So any
    change of settings changed the start, and the lock cycle with it: this, and not the settings'
    accuracy, is what moved the lock by two reference cycles in run cost 1. The loop and nsel decks
    now set one state at every corner (the one chosen at tt in the CI run of 025e5d9) and start the
    ring's first node at 0 V, so the ring runs from t = 0.
14. **A reference without breakpoints.** The vrefs pulse's corners are breakpoints, and every
    looser setting stopped on one at ss_hot (run cost 12). ref now comes from a squared sine,
    vddd/2 (1 + tanh(50 sin(2 pi 32 MHz (t - 2.1 ns)))): the same 2.1 ns rising mid-point and the
    same mid-point slope as the 200 ps ramp, and no breakpoints. With it, reltol 1e-3 ran through
    the 300 ns copy at ss_hot. The spo bench takes the same source, so bench and loop see one ref.
15. **Which knob sets the accuracy.** 300 ns copies at tt with the defined start: fb's seventh
    edge against a run at Gear, reltol 1e-4 and a 5 ps bound (191.6 s).

    | setting | CPU (s) | fb, 7th edge (ps) | vc, largest difference (mV) |
    |---|---|---|---|
    | Gear, 1e-4, 10 ps (CI's setting) | 138.8 | +132.3 | 27.8 |
    | Gear, 1e-3, 10 ps | 116.0 | +136.7 | 29.2 |
    | Gear, 1e-3, 15 ps | 86.6 | +355.8 | 68.0 |
    | Gear, 1e-3, 20 ps | 76.7 | +599.0 | 69.6 |
    | Gear, 1e-4, 20 ps | 122.9 | +428.1 | 67.5 |
    | trapezoidal, 1e-3, 20 ps | 64.5 | +137.8 | 30.4 |
    | trapezoidal, 1e-4, 10 ps | 122.3 | -3.9 | 0.9 |

    The step bound, not reltol, sets the error: the ring's period error grows with the square of
    the step, and reltol 1e-3 at 10 ps sits within 4.4 ps of 1e-4. The trapezoidal rule's error
    at 20 ps is Gear's at 10 ps.
16. **Whole runs on the new deck** (4 us, N = 28, cp and ea extracted, commit 126d65a's circuit
    with Rz at l = 15), against Gear at 1e-4 and 10 ps on the same deck (`signoff sim` in a
    worktree): lock time (ns) / spo_ps (ps).

    | setting | tt | ss_hot | ss_cold | ff_cold |
    |---|---|---|---|---|
    | Gear, 1e-4, 10 ps (reference) | 2033.35 / +6.09 | 2377.10 / +8.31 | 2252.10 / -2.22 | 1595.85 / +8.23 |
    | trapezoidal, 1e-3, 20 ps | 2033.35 / +5.96 | 2377.10 / +8.60 | 2252.10 / -8.20 | 1595.85 / fit too poor |
    | trapezoidal, 1e-3, 15 ps | | | | 1595.85 / +7.62, drift 0.27 ps a cycle |
    | trapezoidal, 1e-4, 20 ps | | | | 1595.85 / +8.14 |
    | Gear, 1e-3, 10 ps | | | 2252.10 / -2.96 | 1595.85 / +8.14 |
    | Gear, 1e-3, 15 ps (taken) | 2033.35 / +5.48 | 2377.10 / +7.75 | 2252.10 / -3.04 | 1595.85 / +8.63 |

    - The trapezoidal rule failed on the offset, not on the lock. Its settled offsets wobble from
      cycle to cycle: a standard deviation of 2.75 ps over the last 32 cycles at ff_cold at 20 ps
      (0.17 ps with Gear at 10 ps), and a six-cycle pattern of +-2.4 ps at 15 ps, whose drift (0.27 ps a cycle) misses spo_settled. At ss_cold the
      tail fit extrapolates a phase still moving by 0.1 ps a cycle, so a 1 ps wobble moved
      spo_ps by 6 ps. Decimating the Gear record to 20 ps did not add the wobble (0.17 ps), so it
      is the integration, not the edge interpolation.
    - Gear at 1e-3 and 15 ps passes the acceptance rule at every corner: the same lock cycle, and
      spo_ps within 0.61, 0.56, 0.82 and 0.40 ps. Its wobble is 0.5 to 1.1 ps. spo_core_ps, which
      no row reads, moved by up to 7 ps at tt (its tail fit is looser). Its CPU time was 1067 to
      1249 s a corner against 1524 to 1668 s for Gear at 1e-3 and 10 ps, beside six other runs.
    - Against the CI run of 025e5d9, the defined start and the new reference moved the lock by +93.75 ns at tt,
      +31.25 at ss_hot, -93.75 at ss_cold and 0 at ff_cold (whole reference cycles, since
      acquisition starts from another phase), and spo_ps by at most 0.72 ps.
17. **nsel** takes the loop deck's reference, start and settings: `signoff sim signoff/hogback.toml
    nsel --corner tt` at trapezoidal 1e-3 and 20 ps read 0 miscounts and 6.77 ppm (7.14 ppm in the
    CI run of 025e5d9) in 12 min beside nine other runs; at Gear, 1e-3 and 15 ps, as committed,
    0 miscounts and 8.00 ppm in 19 min beside eight.
18. **The committed decks with Rz at l = 20** (commit 6fba151's circuit, `signoff sim
    signoff/hogback.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 4` beside five other runs):
    lock 2033.35, 2252.10, 2252.10 and 1595.85 ns; spo_ps +4.87, +6.55, -3.59 and +8.34 ps;
    drift at most 0.127 ps a cycle; 23 to 25 min a corner. The spo bench without mismatch on the
    same circuit and ref (`spo --samples 0`): +4.44, +5.58, -4.00 and +7.20 ps, within 1.14 ps of
    the loop at every corner (tt, ss_hot, ss_cold, ff_cold).

## Servo margin with UP on (issue 13, section 5)

Runs: `signoff sim signoff/hogback.toml ea --corner tt,ss_hot,ss_cold,ff_cold -j 2`, with and without
`--schematic` (commit bbe991d before; after, the helper's commit d71fc02, landed as f5d447f with the same tree).

*Cause.* The positive path through the UP source (vgp, UP current, filter, vc, inn through Rf and
Cf) does not cost margin. With Cf replaced by an ideal 1 nF, which removes that path, the margin
fell: ff_cold on the schematic from 61.49 to 56.63 deg, tt from 67.59 to 63.07. Rf and Cf leave the
path at about a tenth of the replica path and nearly in phase with it, so it subtracts from the
gain and pulls the crossover down; that is why the margin fell (62.07 to 60.67 deg) when the
filter's R was lowered. What limits the margin is the second pole: with UP on only the replica PMOS
drives rep (0.19 mS at tt, 0.21 mS at ff_cold), while all 15 PMOS gates load vgp. With UP off the
steered UP source drives rep too, and those margins are 90 to 100 deg. The old Rz (about 5.1
kOhm) equalled 1/gm of the replica and only cancelled the right-half-plane zero.

*Attempts* (schematic; ff_cold pm_deg; worst gain margin with both switches off at 0.9 V):

| attempt | ff_cold pm_deg | gain margin, UP off, 0.9 V |
|---|---|---|
| Rz l = 15 (before) | 61.49 | 12.7 dB |
| Rz l = 18 | 65.75 | 11.2 dB |
| Rz l = 20 (taken) | 68.52 | 10.4 dB |
| Rz l = 22 | 71.24 | 8.8 dB |
| Rz l = 25 | 75.21 | 7.8 dB |
| Rz l = 20, Cc 40 x 48 um | 73.61 | 10.4 dB |
| Rz l = 20, ea pairs at w = 5 | 71.49 | 1 to 2 dB higher |

Cc at 40 x 48 um raises the margin but not the gain's high-frequency level; narrower pairs left the
crossing fs_low_supply without a loop gain of 1 with UP on at 1.3 V, and were refused.

*Fix.* Rz to l = 20 (6.9 kOhm at tt), above 1/gm of the replica, so its zero leads the crossover.

| pm_deg, f5d447f | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| schematic | 74.78 | 80.08 | 81.47 | 68.52 |
| extracted (cp and ea) | 73.61 | 79.01 | 80.88 | 67.53 |

At the crossings (extracted), ff_hot_low_supply with UP on at 0.9 V went from 57.53 to 63.17 deg;
with UP on at 1.3 V it still has no loop gain of 1 (crossing_ea).

*Cost.* With UP off the loop gain levels off at gm_ea (Rz - 1/gm2) above the zero, where gm2 is
three sources' gm. The worst gain margin (both off, 0.9 V, extracted) fell from 12.4 to 9.8 dB at
the four corners and from 10.1 to 7.9 dB at the crossing ff_cold_high. No row reads the gain margin
and the bench does not print it; these figures were read from the bench's saved gain curves.

*Effect on the pump* (extracted, no mismatch, `signoff sim ... cp --corner tt,ss_cold --samples 0`
and `spo --corner tt,ss_hot,ss_cold,ff_cold --samples 0`, before the reference change of run cost
14): mismatch_pct unchanged (0.0065% at tt, 0.0011% at ss_cold); spo_ps moved by +0.12, -0.64,
-0.42 and -0.32 ps. cp_match_mismatch at ss_cold over 30 samples: -3.918 / +3.858% (`signoff sim
signoff/cpcore.toml cp --corner ss_cold --samples 30`). cpcore's drc, lvs and pex pass with the
longer Rz (`signoff run signoff/cpcore.toml --only drc,lvs,pex`, cp 19,782 um2 unchanged).

## CI of commit 0d8cc18

`.ci/run` on a clean clone with an empty HOME, 8 cores: 1940 s, 153.6 core-minutes, exit 0
(272.7 in the CI run of 025e5d9); hogback SIGNOFF OPEN (the model's agreement goal only, 29.2%),
cpcore SIGNOFF PASS, the four planted faults caught. Bench minutes summed over runs: loop 67.8 (16
to 18 min a corner, against 40 to 48), spo 37.0, nsel 11.9, model 6.9, cp 6.0 + 5.9, divmax 4.5.
Loop: lock 2033.35, 2252.1, 2252.1 and 1595.85 ns, spo_ps +4.87, +6.55, -3.59 and +8.34 ps, drift
at most 0.127 ps a cycle (tt, ss_hot, ss_cold, ff_cold), the same figures as the check of run cost
18. spo_mismatch (extracted core, 30 samples): mean +5.6, +7.4, -2.8, +8.0 ps, sigma 4.93, 7.68,
9.74, 4.06 ps; worst mean +- 3 sigma -32.0 ps at ss_cold. ea_pm 73.6, 79.0, 80.9 and 67.5 deg
(cp and ea extracted). cp_match_mismatch 3.92% at ss_cold, nsel 8.0 ppm, power 0.960 mW.
