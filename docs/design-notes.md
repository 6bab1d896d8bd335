# Design notes

These notes record the design failures of hogback-synth, the integer-N synthesizer on SKY130, each
with its cause, its fix and the run that shows it. Figures are on the schematic unless an entry says
that cp and ea were extracted, and `signoff sim ... BENCH` stands for `signoff sim
signoff/hogback.toml BENCH`. Other files cite an entry by its title; the full record of each attempt
is in `git log -p docs/design-notes.md`.

## pfd

**Reset pulse too long.** The first cut's reset pulse was 570 ps at tt (`signoff sim ... pfd
--corner tt`), and at ss it would have exceeded the 500 ps the offset budget allows (R2, R12). Its
four delay inverters had L = 0.3 um; at minimum length the pulse is 290 ps at tt. The wider n8/n9
PMOS later stretched it to 328 ps at tt and 463 ps at ss_cold, because a minimum inverter drove rd;
a 1.3/2.6 um last inverter gives 285 ps at tt and 410 ps at ss_cold.

**Input skew from unequal edges.** The first cut's UP/DN skew was 19 ps at tt with the pins' 50%
points aligned. One 1/2 um input inverter turned ref's 200 ps edge against fb's 60 ps edge into
14 ps between refi and fbi, since a gate's delay grows with its input's transition time. A larger
first stage alone made it worse (its threshold sat above mid-supply). Three stages a side, the first
wide, lightly loaded and with its threshold a little below mid-supply (NMOS 3 um, PMOS 4 um), give
7.5 ps at tt. The bench had fb's 50% point 70 ps early and now aligns the 50% points.

**Skew at the slow corners.** The skew was 19.7 ps at ss_cold and 16 ps at ss_hot (`signoff sim ...
pfd --corner ss_cold`) against the plan's 10 ps. At ss_cold refi and fbi were 9.7 ps apart and the
output stages added 11 ps, because the pump loads upb with about 16 fF and the other outputs with
about 5 fF, and up drove PMOS switches where dn drove NMOS. 2/4 um output drivers and dummy gates
that give up and dn the same devices bring it to 7.0 ps at ss_cold and -4.2 ps at ff_cold. Resizing
the first input stage moved ss_cold by less than 4 ps, so the input stages' 9.7 ps stays.

**PFD skew under mismatch.** Over 30 samples at tt the skew's sigma was 6.6 ps, mostly from the
n8/n9 NMOS stacks (3.9 ps, then 1.5 um) and the output stages (4.4 ps, then 0.65 um). Widening only
the devices a pulse edge passes, with minimum latches and a smaller reset NAND4, gives 3.4 ps at tt
and 6.2 ps at ss_cold at 19.2 uA (`signoff sim ... pfd --corner tt --samples 30 -j 2`).

**upb's late end edge.** upb stayed low 16 ps longer than dn stayed high at tt and 41 ps at ss_cold
(wdiff_ps), because its path through the pass gate into the 16 fF of the UP and floor switches is
slower on the reset edge. With upb's driver at 3/6 um the spo bench without mismatch read -19, -28,
-38 and -10 ps (tt, ss_hot, ss_cold, ff_cold). The PMOS switch turns off only as upb nears vdda, so
a strong pull-up with a weak pull-down matches the switches' on-times: 1.25/8 um gives +6.1, +6.1,
-11.7 and +8.7 ps (`signoff sim ... spo --corner C --samples 0`).

**Offset spread over the corners.** With cp and ea extracted (commit 54a789f) the spo bench without
mismatch read +23.5 ps at tt and -27.7 ps at ss_cold, the crossings up to +36 ps against the loop
row's +-30 ps, and at commit 0c672a4 the loop at ss_hot and ss_cold had not settled at 4 us. The
drawn drains (about 55 fF against 5 fF estimated) add charge that the switches share with vc, and
the switches turn at thresholds that move with temperature, which a slow edge turns into tens of ps.
Stronger upb and dnb drivers, and make-before-break by edge shape, each left ss_cold 45 to 75 ps
below the other corners. Steep edges fixed it (commit 5ffb542): all four drivers at 4/8 um, then
upb's at 7/22 um and dnb's at 4/12 um, read -13.8 to +12.6 ps, the loop settled at every corner
(+13.6 to +17.6 ps) and the crossings read -14.5 to +29.3 ps.

**Offset sigma from the PFD.** Measured at the pins, the offset's 3 sigma was 62.8 ps at tt (30
samples, limit +-60 ps), and we put most of it down to the PFD's small devices. Wider PFD gates
stretched the reset to 505 ps at ss_hot, and a shorter reset chain let the PFD hold DN for a whole
cycle at ss_cold. On the extracted core (sigma 28.2 ps at ss_cold, CI run of e4be845) three more PFD
changes were refused: larger input stages 2 and 3 raised pfd_skew to 11.0 ps, the output chains at
2/4 um moved the offset without mismatch to -90.1 ps at ss_cold, and a 6 um PMOS on rd in n8/n9 left
ss_cold 43 ps below ss_hot. The PFD was not the main cause ("Contribution table at ss_cold").

## cp and ea

**Compensation inside the amplifier.** With Cc inside ea, from its output to its own non-inverting
input, Tian's loop gain had a right-half-plane pole and the margins read 330 to 424 deg (`signoff
sim ... ea`): Cc closed a positive local loop that bypasses the break. Cc and its nulling resistor
moved into cp, across the replica PMOS from rep to vgp (R11).

**Servo margin with UP on.** The first servo had -22 to 39 deg with UP on. Low-passing ea's vc input
at about 0.5 MHz (Rf about 100 kOhm, Cf 3.2 pF) gave 68 to 72 deg at tt, but lowering lf's R later
cut ea_pm at ff_cold from 62.07 to 60.67 deg. Runs at commit bbe991d (issue 13, section 5) showed
that the filtered UP path costs no margin (with Cf an ideal 1 nF, ff_cold fell from 61.49 to
56.63 deg). The limit is the second pole: with UP on only the replica PMOS drives rep while 15 PMOS
gates load vgp, and Rz (about 5.1 kOhm) only cancelled the right-half-plane zero. Rz at l = 20
(6.9 kOhm at tt) puts the zero ahead of the crossover, for 67.53 to 80.88 deg extracted (commit
f5d447f), at the cost of the gain margin with UP off (12.4 to 9.8 dB extracted; "Servo gain margin").

**Start-up floor enable.** The floor read 39.4 uA at ss_cold against 40 uA, because a pfet_01v8
enable next to vc, its gate at 0 V, ate the headroom at 1.62 V; an NMOS enable replaced it. An lvt
PMOS enable then leaked 0.85 uA (1.7% mismatch), since its gate (det) sat only 0.2 V below vdda; an
inverter now squares det up and drives the NMOS enable (`signoff sim ... cp`).

**Floor detector tripped at lock.** spo_mismatch read -271 to +217 ps at ss_hot (30 samples), four
of them at a charge slope of about 100 uA. The detector switched on the 50 uA floor when the servo's
UP current seemed below 45 uA, a margin of 10% that mismatch ate, and the floor is not in the
replica, so the servo could not correct it. The enable is now sensed on vc (V5): an lvt PMOS pair
compares vc with vref (about 0.4 V), and at lock (vc at least 0.79 V) the enable's gate sits at 0 V.
cp_startup read 46.0 uA at ss_cold.

**Floor on at 0.5 V at ss_hot.** cp_match_mismatch missed at ss_hot in the CI run of 729fabc, one
sample of 30 reading 98%: UP plus the 50 uA floor at vc = 0.5 V (the same sample read 1.3% at 1.3 V,
where the pending list had put the cause). vref on the extracted core was 0.491 V at ss_hot, 9 mV
under the window's edge. Rref from l = 123 to 108 um gives 0.330 to 0.435 V over the corners, and
the cp bench (30 samples, extracted, commit 0c672a4) met every corner (3.08% worst, ss_cold;
cp_startup 45.7 uA). The lower vref costs 60 to 90 ns of lock.

**Pump gain at lock.** The spo bench's charge against offset had a slope of 20 uA against 50
(`signoff sim ... spo --corner tt`). The first cut steered a source's off current into rep only
while both commands were off, so with one side on alone the other source's drain drew charge from
its own capacitance and took it back from vc at turn-on. Each source now steers on its own command,
through an always-on dummy so the drop still matches, and the slope is 53 uA. The cp bench's
UP-alone copy then read 149 uA, so it now takes I_up - I_dn with both switches on.

**UP/DN matching at ss_cold.** The mismatch's 3 sigma was 3.32% at ss_cold (V9, 30 samples, target
2.5% before drawing). NMOS units at w = 4, l = 10 at twice the count gave 3.26%, flat over vc (a
ratio error); PMOS at w = 8, l = 5 gave 3.68%, and twice the PMOS units 3.05% at double the load on
vgp (W3), neither taken. Extracted it was 3.08% (commit 0c672a4), and with the redrawn drains 3.90%
and 3.53% on two seeds (the old layout was not run on the second); whether that rise is real is not
settled. The CI run of 0d8cc18 reads 3.92%, within the 4% row (signoff/pending, cp_match_target).

**Servo without gain at 1.3 V, hot and low supply.** At vc = 1.3 V at fs and ff, 85 C, 1.62 V the
servo has no loop gain with both switches on (`make crossings`, commit 54a789f, extracted): the UP
source needs nearly all of the 0.32 V above vc and vgp leaves the amplifier's range. The locked
corners keep vc at 0.79 to 1.03 V but the matching window reaches 1.3 V. Not mended; Rz at l = 20
did not change it (signoff/pending, crossing_ea).

**Contribution table at ss_cold.** The offset's sigma at ss_cold was 28.2 ps extracted and 18.2 ps
on the schematic. A copy of the spo deck (bench and extracted core of 771ab75) ran once for each of
199 devices of pfd, cp and ea with 10 mV on its gate, each sensitivity weighted by the threshold
sigma of the kit's own draws in the 30 ss_cold samples of the CI run of 3ec2760 (scratch scripts,
not committed). For short NMOS the kit draws far more than A/sqrt(WL), 23 to 29 mV at 1/0.15 um. The
largest groups:

| device group | devices | sigma (ps) | largest device |
|---|---|---|---|
| cp always-on series devices | 12 | 20.21 | cp.X11 1/0.15 um, 22.7 mV, +10.44 ps |
| cp DN switches (dn, dnb) | 4 | 10.12, 8.17 | cp.X102 1/0.15 um, 28.8 mV, +7.91 ps |
| PFD upb chain | 6 | 6.22 | pfd.xou4.xp 2/0.15 um, 8.3 mV, +5.27 ps |
| PFD n9 (DN reset), n8 (UP reset) | 12 | 3.88, 3.71 | pfd.xn9.xp3 2/0.15 um, 11.8 mV, +3.79 ps |

The 1/0.15 um NMOS of the DN and replica paths carry 24 of the 26.3 ps: the always-on devices hold
nd near vdda - Vt while the current flows to rep, so their threshold difference steps nd at every
switch. About 9 ps in quadrature is not placed. Those NMOS at 2/0.5 um, about 5 mV each (commit
e9ec89e), give a sigma of 11.6 ps at ss_cold on the schematic, and with the redrawn core and mended
bench (commit c8320e3, extracted) spo_mismatch is met at every corner, worst -32.7 to +30.6 ps at
ss_cold.

**Drain wiring of the drawn core.** The extracted core carried 58, 125 and 92 fF on pd, nd and nr
against 5 fF estimated: nd's strap crossed four rows of units laid lengthwise and pd and nd ran to
switches 50 to 100 um away. The NMOS units now stand upright about shared drains with the DN
switches right above (commit 1305a45), and the UP switches sit right under the PMOS row (commit
4399a83). pd, nd and nr are 18.9, 23.3 and 18.9 fF at 98272ec, DRC clean and LVS matched (`signoff
run signoff/cpcore.toml --only drc,lvs,pex`).

**Layout rules on the first runs.** The first runs of `signoff run signoff/cpcore.toml --only
drc,lvs,pex` failed li.5 (contacts on a 1 um gate head, now counted on the head less 0.16 um),
licon.9 and psdm.5a (PMOS heads now 0.045 um higher), LU.2 and LU.3 (a tie strip now under every
row) and capm.2b and capm.11 (landing pad now 2 um from the bottom plate). LVS failed on the ideal
cw_* wire loads and matched without them (a scratch copy).

**Floor node pumped above vdda.** With the enable off, nf2 floated between the floor switch and
the enable switch, and upb's edges pumped it to 1.73 V at ss_cold with vdda at 1.62 V (review T4).
A keeper alone held nf2 at vdda between edges, but upb's turn-off edge still kicked it 0.106 V
above vdda at ss_cold and 0.134 V at tt, and keepers of w = 4 and 10 left 76 and 45 mV. Gating the
floor switch with NAND(up, en) removed the kicks, but its wire took 25 fF more on up and pfd_skew
went to 8.4 to 30.3 ps at three corners. The floor switch's gate is now fg, which follows upb
through a small pass while the floor is enabled and is pulled to vdda while it is off, with a
keeper on nf2 and a dummy copy of the switch on upb. nf2 now rises at most 11 mV above vdda (spo
bench without mismatch, extracted, tt and ss_cold), and the ripple on vbpc fell from 33 to 4 mV
at ss_cold. The floor's start-up current at ss_cold fell from 45.7 to 43.7 uA.

**Servo gain margin.** The new row ea_gm (>= 10 dB, review T3) read 9.69 dB with UP off at tt,
extracted, with Rz at l = 20 and Cc 40 x 40 um. Past the zero the servo's loop gain is flat at
gm_ea (Rz - 1/gm2), and with UP off three sources drive rep, so a long Rz lifts that level. Rz at
l = 18 with the same Cc gave 10.69 to 11.09 dB but 64.8 deg at ff_cold. Rz at l = 16 (about 1/gm
of the replica) with Cc 45 x 45 um (4.05 pF) gives 11.89, 12.24, 12.32 and 12.03 dB with 73.7,
78.4, 81.6 and 68.5 deg (tt, ss_hot, ss_cold, ff_cold, extracted, `signoff sim ... ea`). The
servo's crossover fell by about 22%.

**Servo input pole above the loop's bandwidth.** The amplifier low-passes its vc input at about
0.5 MHz, so the servo balances UP against a copy of vc that lags it by about 0.37 us (review T2).
With Rf a tenth the margin with UP on fell to 50.5 deg at ff_cold with the old compensation and to
41.9 deg with the new, because the positive path through UP, vc and the amplifier's input is about
2 R gm_ea against the replica path, whatever Cc is. A candidate with the amplifier's bias at 1 uA,
Cc 26 x 26 um, Rz l = 40 and Rf l = 12 puts the pole at 4.9 to 6.6 MHz with 68.4 to 79.6 deg and
13.8 to 16.7 dB on the schematic at the four corners. Its offset, noise, layout and mismatch were
not run, so it is not taken, and the model carries the pole instead.

## lf

**Lock at ss near the limit.** The loop locked in 2909 ns at ss_hot and 2878 ns at ss_cold, 3 to 4%
inside 3 us (W1). The tail's time constant is R C1. C1 from 46 to 40.4 pF and C2 from 1.9 to 1.65 pF
put R C1 at about 0.45 us at ss_hot, and ss_cold locked in 2627.1 ns (`signoff sim ... loop -j 4` at
commit be33f3e).

**Phase still settling at 4 us.** In the CI run of 06fbe0d the offset at ss_hot still moved 0.93 ps
a cycle at 4 us against the measurement's 1 ps bound (review Y2). The tail is the slow closed-loop
pole beside the zero, near R C1 (0.46 us at ss_hot). R from 8.7 to 7.1 kOhm, C1 from 40.4 to 36.6 pF
and C2 from 1.65 to 1.1 pF (commit 05eadcd) move the zero up and take ff_cold's crossover from 2.9
to 2.5 MHz to pay for its margin. The loop (cp and ea extracted) then drifted at most 0.089 ps a
cycle, and loop_pm on the model is 52.6 to 58.4 deg.

## vco

**Ring PMOS lacked drive.** With pfet_01v8 in the ring, f at a fixed current fell 15 to 30% at ss,
-40 C, 1.62 V (R15; `signoff sim ... vco`). The ring PMOS is pfet_01v8_lvt at l = 0.35 um, since l =
0.15 um has no lvt model bin.

**Starving devices limited the current.** At 1:1 with the bias diodes they limited the ring current.
They are now twice the diodes, and the reference branches run at half the ring current.

**Current limiters.** Three limiters on f(vdda) failed. An NMOS in the offset-current path dropped
0.33 V and held the V-to-I off up to vc = 0.9 V. An lvt PMOS moved its limit 4 to 6 times over the
corners, so every size that cut f(vdda) at ff_cold cut f(1.3 V) at ss to 520 to 910 MHz. An NMOS
under the degeneration resistor cut f(1.3 V) at ss_hot, 1.62 V by 24%, as much as f(vdda) at
ff_cold. A transistor-set limit spreads 2.5 to 3 times while the band allows 1.6. There is no
limiter; the divider chain must follow f(vdda) at 0.8 of its limit (R3), which divmax checks.

**Offset current too large.** In the first cut I0 = V(vbp)/R0 put f(0.5 V) at 1504 MHz at 1.62 V.
The lvt ring and R0 of 240 squares gave 646 MHz at ff, 85 C.

**Lock point followed vdda.** KVCO at a fixed vc spread 2 times (V4), because I0 = V(vbp)/R0 moved
f(0.5 V) by about 100 MHz from 1.62 to 1.98 V. I0 is now 15 uA mirrored from the pump's ibias diode
through port nb, and Rs is 55 squares. The bench reads KVCO at the lock voltage, 0.79 to 0.99 V, and
f(vdda) at ff_cold, 1.98 V fell from 2345 to 2199 MHz.

**KVCO spread at lock.** KVCO at lock spreads 2.55 times, 0.58 GHz/V at ss, 85 C, 1.62 V to
1.47 GHz/V at ff, -40 C, 1.98 V, against the brief's 1.5. The ring sets it: with an ideal I_ref
(scratch sweep) its df/dI_ref at 896 MHz is 17 to 36 MHz/uA (2.1 times), while the V-to-I spreads
1.2 times. Larger ring switches (1.72 times at best), an ideal 1.4 V ring supply (1.84 times) and
two changes to the starving devices were not enough. Open (signoff/pending, kvco_spread).

## divider

**TSPC cell too slow at ss_hot.** With stages 2 and 3 at 0.84 um the first cell reached 2.3 GHz in
/3 at ss_hot, too little over the 1.4 GHz that fVCO(vdda)/0.8 asks (R3; scratch sweeps, a pulse
source through an inverter). At 1.5 um, with the q inverter at 0.65/1 um, it reaches 3.0 GHz. A
wider input PMOS did not move fmax and only loaded ci, and was reverted.

**Slow fb edge.** fb's edge was 180 ps from a minimum NOR into the PFD's input stage and 15 fF of
wire. A NAND and a 4/2 um inverter give 100 ps from 10 to 90%.

**mo returned too late at the rail.** divmax missed 8 periods at ss_cold_low (VCO at vdda 1352 MHz,
commit 0bbe513). Cell 2's mo rose four gates after its clock, 650 ps after cell 1's clock, and
reached cell 1's latch M after q1 had fallen, so the fb pulse was lost. The mo/mi loop must close
within one VCO period, which the one-cell sweeps never tested; benches/divchain.sp read the old
chain's limit at 1288 MHz at ss, -40 C, 1.62 V. div23s's slave A now drives q from its master with
its own clock inverter, and the gates on that loop in cells 1 and 2 are wider. With the cells of
commit 86ba4fb divmax counts no miscount at the four corners and five crossings, and fVCO(vdda) over
the chain's limit is at most 0.64 (ss_cold_low, 1352.0 against 2128 MHz).

**Pass windows above the divider's limit.** Near its limit the count can fail and pass again 5%
higher (tt, N = 16), and a bisection read 2282 MHz where the 2.5% grid reads 2128 MHz.
benches/divchain.sp keeps the first miscount on its grid.

## N controller

**p = 0000 at the start.** d_cosim starts its outputs at logic 0 and a dac bridge holds that level
until the logic's first event (0.9 ns), so the divider began with p = 0000. In tb/nctl_cosim.sv p3
and p2 now leave inverted into bridges that map logic 0 to vddd, so the divider sees p = 1100 from
the operating point on (commit a799d1f). A 300 ns copy of the loop deck at tt held p at 1100, and
with the controller's 2.2 fF clock pin added to the deck without it, fb agrees within 0.41 ps and vc
within 0.19 mV.

**Loop at ss_cold with the controller.** With the controller in the loop deck (commit 8b4f74e,
`signoff sim ... loop` at d181cfc) ss_cold locked at 2783.35 ns with its offset still drifting
1.27 ps a cycle at 4 us, against 2627.1 ns and +14.6 ps without it. We blamed p = 0000, but with p
at 1100 (a799d1f) ss_cold read the same. The latches have several DC solutions and the solver's path
picks one: the PFD started with UP high without the controller and DN high with it, and the DN-high
start stayed unsettled either way. With the filter of "Phase still settling at 4 us" and the faster
divider (commit 5363ed8) the DN-high start locks in 2314.6 ns at +6.7 ps, drifting 0.128 ps a cycle
against spo_settled's 0.25.

**Missing or dead controller.** Without nctl.vvp ngspice printed "Unable to open input file" and ran
on with the bridges stuck. The decks build nctl.vvp in their run folder and stop unless p holds the
run's N at the end, and the loop deck also unless the wrapper's live (rst_n as the logic sees it)
ends high and p held 1100 throughout.

**d_cosim bit order.** d_cosim maps its ports left to right, most significant bit first, and the
first test had the inputs reversed. tb/nctl_cosim.sv wraps the controller in one input vector and
one output vector.

**Controller power.** The controller takes 29.1 uW at tt from the flow against a block budget of
10 uA; the ten synchronizer flops and the clock net alone take about 10.3 uA at 32 MHz. Clock gating
of the six decision flops is not tried (signoff/pending, nctl_power).

**nsel run length.** Icarus cannot run twice in one ngspice process, so N = 27 and 29 share one
transient, which took 35 min at tt. nsel27.txt must reach 1.5 us and the controller takes a new N at
the fourth fb edge, so the pins now change at 1.39 us, p at about 1.503 us, and the run ends at 3 us
(commit 26a4957, 21.5 min at tt). A start held at a searched lock voltage (bf749c9) ran in 1.2 us
but read 316.8 ppm at tt against the old deck's 10.8 ppm, because the VCO reads 0.1 to 0.3% off just
after a step; it was not taken.

## loop and benches

**Loop at N = 27 and 29 and from the rail.** In the review's run N = 29 at ss_cold was unsettled at
1.03 ps a cycle, and the loop started at vc = vdda at the crossing where the old chain miscounted
stayed at 42 out edges a cycle. With the filter of "Phase still settling at 4 us" and the chain of
"mo returned too late at the rail", `make ratios` and `make rail` at commit c1054cc (cp and ea
extracted) end every run locked with at most 0.142 ps a cycle of drift: N = 27 and 29 lock in
1533.35 to 2314.6 ns at ss_hot, ss_cold and ff_cold, and the rail run in 1689.6 ns at +2.8 ps.

**Loop from other start states.** The loop deck fixes the divider's latches and the PFD's start
by .ic, and silicon wakes in any state (review T1). `make starts` runs the deck at ss_cold with
the divider's latches complemented, with that and DN latched high, and with UP latched high: lock
in 2564.6, 2564.6 and 2377.1 ns against the deck's 2408.35 ns, offset +1.8, +1.8 and -1.4 ps, drift
0.228, 0.228 and 0.149 ps a cycle (this change's circuit). Every start locks within 3 us and
settles, but the complemented divider's drift sits close to spo_settled's 0.25 ps.

**spo bench against the loop.** Without mismatch the bench read ss_cold 20.9 ps below the loop's
settled offset (bench at 771ab75, extracted, against the CI run of 3ec2760). The pump carries state
from cycle to cycle (about +25 ps at ss_cold), the loop's fb edge is not the bench's fixed 120 ps
ramp, and the integration method adds about 1 ps. The bench (commit 61c5a7f) takes fb from a copy of
div23t's output path, charges over four cycles and runs Gear, within 1.9 ps of the loop. Its shorter
VCO search then failed 9 of 120 mismatch samples whose lock voltage lies below 0.8 V; at c8320e3 the
secant run is 10 ns and every sample gives a value.

**ea bench operating points.** At ff_cold with both switches on at vc = 0.5 V every gmin and source
stepping failed and ngspice fell back to a transient that stopped with the filter still charging, vc
at 0.346 V and a margin of 74.9 deg against 67.5 deg at the true point (commit 0bbe513, extracted).
benches/ea.sp now sets nodesets on the top nets and ten nodes in each amplifier, and every analysis
converges by Newton (commits 6fb20d5, 9033c45). Each case checks that it is a DC solution and that
T(0) is not below -1, which fails a servo with swapped inputs that the nodesets let balance.

**ea bench at 1.3 V with little DC gain.** ea_pm read -180 at ss_hot with both switches on at 1.3 V
(extracted, DC loop gain 0.99): the UP source's path through vc and inn is a second loop of the
other sign, and through rset's 1 MOhm the two nearly cancel at DC. In the synthesizer the loop holds
vc, so the low gain is the bench's. The bench reads the margin at the last fall through 1 and fails
a case whose gain never exceeds 1: 62.1 deg worst at ff_cold, 73.2 deg at ss_hot (commit 0c672a4).

**Nodesets hid a planted fault.** In the CI run of 1c68b79 the cp bench's nodesets took the sweep
with ea's inputs swapped (fault ea_inputs_swapped) to the servo's unstable balance, it read a
perfect match and cp_match_tt passed, so signoff's fault check failed. The nominal run now kicks vgp
with 1 uA for 10 ns and reads the current 250 to 300 ns later: it moves at most 0.0033% of I_dn at
the four corners and about 30% with the fault. The CI run of 06fbe0d caught every planted fault.

**pfd bench counted edges from 0.** Two of 30 samples at tt read a skew of -31250 ps (30 samples): a
latch starting with dn high slipped dn's count by a cycle. The bench takes edges after td = 36 ns,
presets every measure to a failing value and starts the core idle (.ic a = d = 0). benches/spo.sp
feeds the same pulses from the same rest and may carry the same hazard.

## measurement and model

**Servo in acquisition.** A first model that took UP at the pump's UP-alone DC current (148 uA at
tt) locked in 1658 ns at tt, 27% short of the transistors' 2283 ns. In the transistor record vc
climbs at about 1.2 V/us in acquisition, 45 to 50 uA into the filter, so the servo never reaches
that current. The model takes UP as I_dn plus the both-on net current and locked in 1877 ns (17.8%
short). Why the loop's servo stays near balance is not found.

**Model's lock against the transistors.** With the filter of "Phase still settling at 4 us" the
model locked at tt in 1439.6 ns against the transistors' 2033.35 ns in the CI run of 0d8cc18
(29.2% against the goal's 20). Three of its causes are now in the model, each taken from a block
run at the corner. The servo balances UP against the amplifier's filtered vc (a 0.37 us pole at
tt), so while that copy is below the replica's dropout the UP source gives a fraction of its
current (5% at 0 V, 54% at 0.1 V, 97% at 0.3 V at tt). The pump's charge a cycle against phase is
not its DC currents: 65 uA at +-40 ps, 53 at +-150 ps, 41 to 44 uA from 1.5 to 4 ns and 65 uA on
average over a 12 ns UP pulse, whose current rises after about 4 ns. The model also starts from the
loop deck's first fb edge (24.95 ns at tt). With the pump core before review T3's compensation
the model then locked in 1658.35 ns against 2033.35 (18.4%). That compensation slowed the
transistors to 2127.1 ns while the model stayed, since it does not see the servo's speed. Sweeps
with the servo's input held at 0.35 and 0.65 V bring the model's acquisition within 1% of the
transistors' frequency at 0.5 us, and the model locks in 1627.1, 2064.6, 2533.35 and 1377.1 ns
against 2127.1, 2470.85, 2408.35 and 1658.35 ns (tt, ss_hot, ss_cold, ff_cold, `signoff sim ...
model` and `loop` on this change's circuit). With the bias block of "ibias lifted in
acquisition" the transistors lock in 1939.6, 2283.3, 2314.6 and 1502.1 ns and the model, whose VCO
sweep also moved by up to 0.07% (one run a point, commit 64edfc3), in 1595.8, 2064.6, 2533.35 and
1377.1 ns: -17.7, -9.6, +9.5 and -8.3% (`signoff sim ... loop` and `model`, commit 5f5e442).

**Servo lag scaled the floor.** A first cut of the servo's lag multiplied the whole UP table by its
factor, the start-up floor included, so at vf near 0 the model's UP current was 7 uA where the
floor gives about 48 uA, and acquisition came 0.4 us late. The floor does not pass the servo, so
the model now scales only the UP source's share, the part of the table up to the UP current at the
lock voltage.

**Charge runs in the wrong PFD state.** With ref 17.1 ns late the squared sine starts high, which
the PFD's idle start (a and d low) contradicts, and the runs with fb leading read +1.1 to +2.2 pC,
UP for most of a period. ref is now 14.1 ns late, the sweep spans +-12 ns, and the model fails a
run whose offset misses its target or whose long pulse has the wrong sign.

**ibias lifted in acquisition.** In the loop at tt ibias, which the pump's mirrors and the VCO's
offset current shared, rose by a mean of 17 mV during acquisition and by up to 35 mV just after
each long UP pulse, and recovered with about 250 ns: about 14 pF of l = 10 gates held by the
diode's 1/gm. The VCO then ran up to 15% above its static f(vc) (949 against 876 MHz at 0.85 us),
and the loop left acquisition with C1 0.13 V low, which made the slow tail. In those pulses rep
falls to about 0.1 V (scratch copy of the loop deck at tt with rep saved), below what keeps the DN
and replica sources' drains in saturation, which is the likely path of the kicks; their drains
were not saved. Block runs of the pump with ideal switch drives lifted ibias by less than 1 mV. The
fix isolates rather than removes the kicks: the new bias block (cells/bias.spice) gives the pin's
diode to the VCO alone, as in the vco bench, and feeds the pump's own diode 10 uA from a PMOS
mirror. In a 1.3 us copy of the loop deck at tt with this circuit the VCO's bias stays within
0.3 mV while the pump's node still lifts by up to 38 mV. The loop at 15 ps now locks in 1939.6,
2283.3, 2314.6 and 1502.1 ns (tt, ss_hot, ss_cold, ff_cold; `signoff sim ... loop`, commit
aa9eda1) against 2127.1, 2470.85, 2408.35 and 1658.35 ns, for 18 uW more. Four NMOS gates of
40 x 20 um (about 34 pF) on the pump's diode node locked one cycle earlier at tt (1908.35 ns,
scratch copy), for 3,200 um2; not taken. The lift of the pump's own currents is still not in the
model.

**Test tolerance at femtocoulombs.** A test of the model's charge curve passed with values 4 fC
apart, because pytest.approx takes an absolute tolerance of 1e-12 by default. The tests on fC and
ps now give a relative tolerance.

**ngspice vectors lost with their plot.** Vectors made with `let` were lost at the next run, so
totals that span runs are kept in the `const` plot or passed as strings.

## run cost

**CI over its ceiling.** The CI run of b349ef3 cost 216.1 core-minutes and that of aeff0ec 228.1,
against the ceiling of 200 (2950 and 2988 s on 8 cores). The model had grown from about 104 to
about 285 s a corner with the servo and cycle-charge runs, and it ran twice, once more for the
lf_resistor_decade fault. That fault is now aimed at the filter's own row (lf_rc1, a one-point AC
run), the VCO sweep runs one ring at a time (82 to 17 s at tt), and spo's runs are shorter (next
entry): the CI run of 8a00d75 cost 205.3 core-minutes in 2464 s, still over, with the loop at 88.2
bench-minutes and spo at 48.3. 16 spo samples at tt took 28.6 s of CPU a sample with eight side by
side and 24.6 s with four (user and system time of the whole command; 26.6 and 22.8 in the commit
message of 70f3bf8, counted over 17 runs) (`signoff sim ... spo --samples 16 -j 8`, then `-j 4`, commit 8a00d75),
so the CI run of 70f3bf8 gave signoff four cores: it cost 248.5 core-minutes in 4612 s, every
bench slower, nsel and the model among them, which run alone. Run again in the order -j 4, -j 8,
-j 4, the same 16 samples took 23.4, 23.1 and 22.9 s a sample: the first pair had measured the
machine's drift, not the side-by-side runs, and .ci/run gives signoff all cores again. On this
shared machine the same benches cost about a fifth more CPU from one hour to the next. The CI run of 3b8513d, on all
cores again, cost 243.9 core-minutes in 2758 s. Earlier: the sweeps cut from 15 to 9 offsets and from 3 to 2 servo levels with the same lock
times, spo's lock-voltage runs at a 20 ps step bound (offsets within 0.2 ps at four corners), the
model's VCO sweep at 15 ps (same figures). signoff/pending, ci_budget, holds the costs up to the
CI run of 3b8513d. The CI run of 6b04ca0 (a change to text alone, same figures) cost 169.4
core-minutes in 2023 s, loop 72.0 and spo 42.3 bench-minutes against 110.0 and 62.9 at 3b8513d:
under the ceiling, over the target.

**spo's run length.** The lock-voltage runs went from 10 to 9 and 7.5 ns (the sixth rise came at
7.51 and 6.10 ns at most over the 120 samples of the CI of aeff0ec) and the charge runs from a 100
to a 200 ps step bound: samples 1 to 3 at four corners read within 0.36 ps of that CI with the same
lock voltages (`signoff sim ... spo --samples 3`, commit 5f5e442). One six-cycle charge run that
read both offsets, with one cycle between them, read 0.2 to 0.8 ps below the two runs for about
1 s a sample less; not taken.

**Loop at a 20 ps bound.** With the bias block the loop at a 20 ps bound locked on the same cycle
as at 15 ps at all four corners, but spo_ps moved by up to 3.4 ps (ss_cold), the drift at ss_hot
rose from 0.138 to 0.206 ps a cycle against the row's 0.25, and the spur read up to 5.5 dB apart
(tt: -65.0 against -59.5 dBc), for 12% less time (ff_cold, held by the ring's edges, not at all;
scratch copies of commit aa9eda1's tree, `signoff sim ... loop` at four corners). Not taken.

**Loop run time.** The loop deck took 27 to 29 min a corner at tt with reltol 1e-4 and a 10 ps bound
against the 15 min booked (R10), 27.2 min with KLU: about 440,000 time points at 3.5 Newton
iterations each, 70% of the time in the devices' load. Looser settings (KLU with reltol 3e-4, trtol
20 with a 50 ps bound) stopped at ss_hot or moved the lock from 2220.85 to 2158.35 ns and left the
offset unmeasurable, so they failed the acceptance rule. The loop now runs Gear at reltol 1e-3 with
a 15 ps bound (since commit 6fba151) from a defined start and a smooth reference (next three
entries), 16 to 18 min a corner in the CI run of 0d8cc18 against 40 to 48 min in that of 025e5d9.
The 10 min target is still not met.

**Divider start set by the solver.** Coarser steps had moved the lock by two reference cycles. The
divider has no reset, so the operating point left its latches as Newton found them (at tt reltol
1e-3 moved the first fb edge from 32.6 to 19.6 ns), and the ring left its metastable point when the
first steps' error let it. The loop and nsel decks now set one divider state at every corner (the
one chosen at tt in the CI run of 025e5d9) and start the ring's first node at 0 V. Against that CI
run the defined start and the reference of the next entry moved the lock by whole cycles (+93.75 ns
at tt) and spo_ps by at most 0.72 ps.

**Breakpoints of the reference.** Looser step control stopped with "timestep too small", at ss_hot
the trapezoidal rule at 48.875 ns and KLU at reltol 3e-4 at 95.75 ns (`signoff sim ... loop --corner
ss_hot`). 300 ns copies at ss_hot with reltol 3e-4 or 1e-3, Sparse or xtrtol 20 all stopped at
corners of the vrefs pulse ("trouble with node vrefs#branch"), not at cp.nr and cp.nd as earlier
versions of this file and the tool notes had it. ref is now a squared sine with the 200 ps ramp's
mid-point and slope and no breakpoint, and reltol 1e-3 runs through at ss_hot. The spo bench takes
the same source.

**Step bound and integration rule.** In 300 ns copies at tt the step bound, not reltol, sets the
error, since the ring's period error grows with the square of the step (at reltol 1e-3 fb's seventh
edge was +136.7 ps off at 10 ps and +355.8 ps at 15 ps). In whole runs (commit 126d65a's circuit,
extracted) the trapezoidal rule at 1e-3 and 20 ps kept every lock cycle but its settled offset
wobbled (a standard deviation of 2.75 ps over the last 32 cycles at ff_cold, where the fit failed),
and at 15 ps its drift of 0.27 ps a cycle at ff_cold missed spo_settled. Gear at 1e-3 and 15 ps kept
the lock cycle with spo_ps within 0.82 ps and was taken (at commit 6fba151, drift at most 0.127 ps a
cycle).

**Device bypass.** `.option bypass=1` ran a 300 ns copy 24% faster (commit 6746078's circuit,
extracted), but 4 us runs read a lock of 2377.1 ns at tt (2220.8 ns without) and +61.5 ps at ff_cold
(+25.3 ps without), and one cp mismatch sample -177% (+0.65% without). Not used.

**XSPICE bridges cut trtol.** With the controller's bridges ngspice lowers trtol from 7 to 1, which
doubled the loop's cost (6.2 against 3.2 min for a 300 ns copy). `xtrtol = 7` keeps the old setting
(3.6 min, fb within 20 ps, vc within 0.1 mV).

**cp bench solved by gmin stepping.** Every point of the cp bench's DC sweeps went through gmin
stepping, about 20 s a mismatch sample. The samples skip the start-up sweep, and nodesets on the top
nets and seven nodes in each amplifier cut a sample from about 11 s to 1.5 to 3 s with the figures
within 5e-5 % (commit a4b87f9). A transient ramp instead read 0.30% at tt against the sweep's
0.006%, an integration error, and was reverted. At ss_cold every solve still gmin-steps.

**Ring running through spo's charge runs.** With vctl = 0 the VCO's offset current still ran the
ring, and its edges held both charge runs at the 10 ps bound. The VCO now has its own supply, off
for the charge runs (tt +23.50 ps at commit 6746078, +23.57 ps with the VCO off). Frequency runs of
8 periods (commit 0c672a4) failed one sample of 30 at ff_cold and went back to 10.

**Benches solved by gmin stepping.** spo's operating points took about 850 iterations each; nodesets
took them to about 40 and shorter runs cut a sample from 32.6 to 24.2 s, with spo_ps within 0.04 ps.
Coarser step bounds were refused where they moved a figure: 15 or 20 ps on spo's charge runs (up to
0.82 ps), 10 ps on the vco bench (f_vdda 0.77 MHz), 10 or 20 ps on the pfd bench (reset_ps 0.47 and
1.63 ps).

**Scratch chain deck too slow.** A scratch divider-chain deck with a 2 ps maximum step ran over
10 min for five values of N; a 10 to 20 ps step is enough to count edges.

**CI budget.** In the CI run of c19df4d the loop at ff_cold ran out of its 40 min and printed no
figure. The CI run of e4be845 took 330.3 core-minutes, and the first cuts barely moved it because
eight runs side by side ran the loop at about 36 min a corner against 27 min alone. After the cuts
of this group the CI run of 0d8cc18 takes 153.6 core-minutes in 1940 s on 8 cores, within the 200
ceiling and 3.6 over the 150 target (signoff/pending, ci_budget).
