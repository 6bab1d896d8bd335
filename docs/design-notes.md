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
