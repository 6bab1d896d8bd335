* div23s: 2/3 divider cell in static CMOS latches, cells 2 to 4 of the chain (cell 2 runs at half
* the VCO frequency: 432 to 464 MHz at lock, up to 1.17 GHz with the VCO at vc = vdda, ff_cold).
*
* ci : clock in (previous cell's co)        co : clock out to the next cell's ci (= q)
* mi : modulus in, from the next cell's mo  mo : modulus out, to the previous cell's mi
* p  : program bit (static)
*
* Logic: the same as div23t (see cells/div23t.spice), all state changes on rising ci:
*   qb_next = NOR(qb, sw),  sw_next = qb & m & p,  m = mi latched while q high,  mo = qb & m.
* Each flip-flop is a master latch (transparent while ci low) whose input gate is the clocked NOR,
* and a slave latch (transparent while ci high); each latch node has a clocked keeper, so the cell
* holds its state at any clock rate (cell 4 runs at 1/8 to 1/12 of the VCO). A local inverter makes
* ckb; with ci and ckb overlapping high for one inverter delay only NMOS halves conduct, and the
* master's inputs change only a clock-to-output delay after the edge.
* mo = NOR(q, mb) = qb & m: rises one clock-to-output delay after the rising ci edge where q falls,
* is forced low by q while latch M is open, and so is clean where the previous cell samples it.
*
* Sizing: minimum devices except where a speed path needs more (fmax by scratch sweep, pulse source
* through a 0.65/1.3 inverter as cell 1's co, a div23s as load). /3 (p = 1, mi high), the slower
* mode, passes to 2.1 GHz at tt, 1.4 GHz at ss 85 C 1.62 V, 1.2 GHz at ss -40 C 1.62 V and 3.1 GHz
* at ff -40 C 1.98 V (/2: 2.3 GHz at tt, 1.55 GHz at ss 85 C). The chain needs 2 fmax(div23s) >=
* fVCO(vdda) / 0.8 (review R3): 2.0, 1.4, 1.5 and 2.9 GHz at those corners. Current at tt, N = 28,
* 896 MHz: 17.5, 9.4 and 3.7 uA for cells 2, 3 and 4 (30.6 uA; budget 60 uA for the three).
* Junction areas: one finger each, ad = as = 0.29 W, pd = ps = 2 (W + 0.29). Lengths minimum.
.subckt div23s ci mi p co mo vddd vss
*
* ---- local clock: ckb = NOT ci. 0.42/0.64 drives the eight ckb gates of the two flip-flops
* (about 6 fF) ----
xmckp ckb ci vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmckn ckb ci vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- flip-flop A: qb_next = NOR(qb, sw) ----
* master input gate: clocked NOR2 (PMOS qb, sw, ci in series; NMOS ckb over qb || sw) -> ma.
* Three PMOS in series: 0.84 um, so ma rises within the low half period; NMOS minimum.
xmamp1 mam_p1 qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmamp2 mam_p2 sw mam_p1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmamp3 ma ci mam_p2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmamn3 ma ckb mam_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmamn1 mam_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmamn2 mam_n sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* master: inverter ma -> mab and clocked keeper mab -> ma (active while ci high); minimum, weak.
xmaip mab ma vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmain mab ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmakp1 mak_p mab vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmakp2 ma ckb mak_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmakn2 ma ci mak_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmakn1 mak_n mab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave: clocked inverter mab -> qb (transparent while ci high), 0.64 um PMOS for qb's rising edge.
xmasp1 mas_p mab vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmasp2 qb ckb mas_p vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmasn2 qb ci mas_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmasn1 mas_n mab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* q = NOT qb: keeps the slave (with the clocked keeper q -> qb, active while ci low) and drives
* flip-flop B's input, latch M's clock and the mo NOR: 0.42/0.64.
xmaqp q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmaqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmalp1 mal_p q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmalp2 qb ci mal_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmaln2 qb ckb mal_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmaln1 mal_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- flip-flop B: sw_next = NOR(q, mpb) = qb & m & p; built like A ----
xmbmp1 mbm_p1 q vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbmp2 mbm_p2 mpb mbm_p1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbmp3 bm ci mbm_p2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbmn3 bm ckb mbm_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbmn1 mbm_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbmn2 mbm_n mpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbip bmb bm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbin bmb bm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbkp1 mbk_p bmb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbkp2 bm ckb mbk_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbkn2 bm ci mbk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbkn1 mbk_n bmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbsp1 mbs_p bmb vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmbsp2 sw ckb mbs_p vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmbsn2 sw ci mbs_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbsn1 mbs_n bmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* swb: inverter of the slave's keeper loop only (minimum)
xmbwp swb sw vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbwn swb sw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmblp1 mbl_p swb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmblp2 sw ci mbl_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbln2 sw ckb mbl_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbln1 mbl_n swb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- co = NOT qb: the next cell's clock (its ckb inverter and eight clocked gates, about 8 fF);
* a separate inverter keeps that load off the flip-flop loop. 0.42/0.64: the next cell runs at half
* the rate. ----
xmcop co qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmcon co qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- latch M: m = mi while q high (clocked inverter mi -> mb, inverter mb -> m, clocked keeper
* m -> mb active while q low); minimum: mi and m change once per co period ----
xmmip1 mmi_p mi vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmip2 mb qb mmi_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmin2 mb q mmi_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmin1 mmi_n mi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmmp m mb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmmn m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmkp1 mmk_p m vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmkp2 mb q mmk_p vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmkn2 mb qb mmk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmmkn1 mmk_n m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- mpb = NAND(m, p): flip-flop B's input; minimum, it settles within a co half period ----
xmpn1 mpb m vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn2 mpb p vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn1 mpb m nn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn2 nn1 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* ---- mo = NOR(q, mb) = qb & m: drives the previous cell's latch M input (two minimum gates and
* its wire); PMOS 0.84 in series for a rising edge like the falling one ----
xmpo1 o1 mb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpo2 mo q o1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmno1 mo q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmno2 mo mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
*
* estimated wire load: ckb ~10 um inside the cell; co ~20 um to the next cell; mo ~20 um to the
* previous cell
cwck ckb vss 1f
cwco co vss 2f
cwmo mo vss 2f
.ends div23s
