* div23t: 2/3 divider cell in true single-phase clock (TSPC) logic, the first cell of the chain,
* clocked at the VCO frequency (864 to 928 MHz at lock, up to fVCO(vc = vdda) ~ 1.6 GHz at tt and
* 2.34 GHz at ff_cold).
*
* ci : clock in (the VCO's ck buffer)       co : clock out to cell 2's ci (= q)
* mi : modulus in, from cell 2's mo         mo : modulus out = fb to the PFD (and the N controller)
* p  : program bit p0 (static)
*
* Logic (the same as div23s; all state changes on rising ci):
*   qb_next = NOR(qb, sw)           q toggles, but holds high one extra period while sw = 1
*   sw_next = qb & m & p            swallow: set on the edge where q rises, if mi was high
*   m       = mi latched while q high (latch M, closes on q falling)
*   mo      = qb & m                high for the one ci period that follows q's fall in the
*                                   co period where mi was high: once per chain cycle
* so the cell divides by 3 in the chain cycle where mi is high and p = 1, else by 2, and
* N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 for the chain of four (an edge-level model at N = 16 to 31;
* transistor runs at N = 16, 27, 28, 29 and 31). mo rises one clock-to-output delay after a rising ci edge, at a fixed place in the
* count: fb is retimed by the VCO clock; its pulse is one VCO period wide.
* mi changes just after q rises (cell 2 is clocked by co = q), while latch M is open; it is stable
* when M closes half a co period later, and mo is forced low by q while M is open: no glitch on mo.
* Both TSPC flip-flop outputs (qb, sw) never have to hold a 1 across an edge (q never stays low two
* edges; sw is high one period at most), so the TSPC output glitch (an output that holds 1 dips while
* its stage-2 node is still precharged) never occurs on them.
*
* Sizing: fmax in /3 (p = 1, mi high), the cell's slowest mode, was swept with a scratch bench
* (pulse source through an inverter buffer, a div23s as load). Stage 2/3 devices at 0.84 um gave
* 2.3 GHz at ss 85 C 1.62 V; with stages 2/3 at 1 to 1.5 um and the q inverter at 0.65/1, /3 passes
* to 4.3 GHz at tt, 3.0 GHz at ss 85 C 1.62 V, 2.7 GHz at ss -40 C 1.62 V and 5.8 GHz at ff -40 C
* 1.98 V (/2 is faster), against fVCO(vc = vdda) of 1.62, 1.12, 1.22 and 2.34 GHz there (review R3:
* fVCO(vdda) <= 0.8 fmax). Current at tt, N = 28, 896 MHz: 36 uA (budget 120 uA).
* Junction areas: one finger each, ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Lengths minimum.
.subckt div23t ci mi p co mo vddd vss
*
* ---- flip-flop A (TSPC, rising ci): output qb = NOR(qb, sw) sampled ----
* stage 1, transparent while ci low: xa = NOR(qb, sw). Its pull-up is three PMOS in series and must
* finish within the low half period: w = 1.2 (ci next to xa, so the stack's inner nodes charge while
* ci is high); 2 um moved /3 fmax neither at ss_hot (3.0 GHz) nor at ss_cold (2.7 GHz) and only
* loads ci. Pull-down NMOS 0.65: two in parallel, it acts any time.
xmpa1 a1 qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmpa2 a2 sw a1 vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmpa3 xa ci a2 vddd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmna1 xa qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmna2 xa sw vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
* stage 2: ya precharged while ci low, discharged through xa on the rising edge. 1.5 um NMOS: this
* discharge and stage 3 set the clock-to-output delay (stages 2 and 3 at 0.84 um: /3 fmax 2.3 GHz at
* ss_hot; at 1.2 um: 2.6 GHz; at 1.5 um: 2.8 GHz); 1 um PMOS precharges in the low half period.
xmpa4 ya ci vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna3 ya xa a3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna4 a3 ci vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 3: qb = NOT ya while ci high, holds while ci low. 1.5 um: qb drives xa's gates, the q and co
* inverters, latch M's PMOS clock and the mo NAND (about 8 fF).
xmpa5 qb ya vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna5 qb ci a4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmna6 a4 ya vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*
* ---- flip-flop B (TSPC, rising ci): output sw = NOR(q, mpb) sampled = qb & m & p ----
* stage 1: three PMOS in series as in A, w = 1.6; q arrives one inverter after qb. NMOS minimum.
xmpb1 b1 q vddd vddd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmpb2 b2 mpb b1 vddd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmpb3 xb ci b2 vddd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmnb1 xb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb2 xb mpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stages 2 and 3: sw loads only two gates of flip-flop A; near minimum (0.64 and 0.42 um).
xmpb4 yb ci vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmnb3 yb xb b3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmnb4 b3 ci vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmpb5 sw yb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb5 sw ci b4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb6 b4 yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- q and co ----
* q inverter: 0.65/1 drives flip-flop B's stage 1, latch M's clocks (about 6 fF); B must see q
* within the low half period (0.42/0.64 gave 2.8 GHz in /3 at ss_hot, 0.65/1 gives 3.0).
xmpq q qb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnq q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
* co: a separate inverter so cell 2's clock load (its clock inverter and eight clocked gates,
* about 10 fF) stays off the flip-flop loop; 0.65/1.3 (build/tables/inverter_delay.csv: 59 ps
* into 10 fF at tt), cell 2 runs at half the rate.
xmpco co qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmnco co qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
*
* ---- latch M: m = mi while q high, holds while q low (static, clocked by q at the co rate) ----
* clocked inverter mi -> mb (NMOS gate q, PMOS gate qb), inverter mb -> m, clocked keeper m -> mb
* (active while q low). All minimum: mi and m change once per co period.
xmpm1 m1 mi vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm2 mb qb m1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnm2 mb q m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnm1 m2 mi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm3 m mb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnm3 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm4 m3 m vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm5 mb q m3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnm5 mb qb m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnm4 m4 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- mpb = NAND(m, p): input of flip-flop B; minimum, it settles within a co half period ----
xmpn1 mpb m vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn2 mpb p vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn1 mpb m n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn2 n1 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- mo = qb & m: NAND then an inverter that drives fb ----
* fb carries the PFD's input stage (3/4 um inverter, about 10 fF) and ~15 fF of wire: 4/2 gives a
* 100 ps 10-90% rising edge at tt (2/1 gave 180 ps); the NAND at 0.84 um drives it with a short edge.
* The pulse is one VCO period wide (1.07 ns at 896 MHz, 0.43 ns at 2.34 GHz).
xmpo1 mob qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpo2 mob m vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmno1 mob qb o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmno2 o1 m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpo3 mo mob vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno3 mo mob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* estimated wire load: q, qb each ~10 um inside the cell; co ~20 um to cell 2; mo ~20 um to the
* cell's edge (the fb route to the PFD is in cells/hogback.spice)
cwq q vss 1f
cwqb qb vss 1f
cwco co vss 2f
cwmo mo vss 2f
.ends div23t
