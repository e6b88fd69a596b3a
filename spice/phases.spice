.subckt phases vdd vss clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab
+ p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb

* Every delay is one RC of the kit's high-resistance poly and a MIM capacitor into a single inverter,
* squared by a minimum inverter (phases_rc): a slow ramp on one node in place of a chain of
* long-channel stages, so that few devices switch after each clock edge.

* power-down input
xpdinv pd pdbi vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum, static
xpdbuf pdbi pdi vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum, static

* clock enable, set only while clk is low
* Every gate that sees clk has a static output in power-down, so only their clk inputs toggle there.
xg1 pd clk g1 vdd vss phases_nor2 nwidth=0.42 pwidth=0.84 $ minimum, small load on clk
xen1 pd en1b en1 vdd vss phases_nor2 nwidth=0.42 pwidth=0.84 $ minimum latch
xen1b g1 en1 en1b vdd vss phases_nor2 nwidth=0.42 pwidth=0.84 $ minimum latch

* second enable, set on the next rising clk so that the first phase after release is a whole p1
* en1 is delayed so that g2 sees clk fully low: with 5 ns clk edges, a fast corner otherwise set en2 on the falling edge.
xen1d en1 en1d en1dn vdd vss phases_rc rl=150 cs=4.5 $ about 4 ns, only at release
xg2 en1d clk g2 vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum, small load on clk
xen2 g2 en2b en2 vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum latch
xen2b pdbi en2 en2b vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum latch

* gated clocks
* The p2 side is enabled a few ns after en2, when clk has finished the rising edge that set it.
xen2d en2b en2bd en2bdn vdd vss phases_rc rl=150 cs=4.5 $ about 4 ns, only at release
xck1 en2 clk ck1b vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width drives the extension and the p1 loop
xck1inv ck1b ck1 vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xck2 en2bd clk ck2 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xck2inv ck2 ck2b vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
cw_clk clk vss 3f
cw_ck1b ck1b vss 3f
cw_ck2b ck2b vss 3f

* phase 1 outlasts clk by about 30 ns, so that the comparators, strobed as clk falls, decide while
* the quantizer's bottom plates are still driven: ck1s rises once ck1b has been high for the delay
* and falls at once with the rising clk
xext ck1b ck1bd ck1bdn vdd vss phases_rc rl=600 cs=5 $ about 28 ns
xck1s ck1 ck1bdn ck1s vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet

* non-overlap loop, phase 1
xn1 ck1s t2 n1 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xe1 n1 d1 d1n vdd vss phases_rc rl=100 cs=3.5 $ the early fall, about 4 ns
* phase 1 and its early phase are held high in power-down, so that every sampling plate stays tied to
* its phi1 source and no plate floats to a rail to dump its charge at the first phase after release
xp1nor n1 d1 pdi p1n vdd vss phases_nor3 nwidth=0.42 pwidth=2.52 $ series pfets six times the nfet
xp1inv p1n p1i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ fans out to six gates
xa1 n1 pdi a1n vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xa1inv a1n a1i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xgap1 p1i t1 t1n vdd vss phases_rc rl=265 cs=4 $ the non-overlap gap, about 12 ns
cw_p1i p1i vss 5f
cw_p1n p1n vss 5f
cw_a1i a1i vss 3f

* non-overlap loop, phase 2
xn2 ck2b t1 n2 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xe2 n2 d2 d2n vdd vss phases_rc rl=100 cs=3.5 $ the early fall, about 4 ns
xp2nor n2 d2 p2n vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xp2inv p2n p2i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ fans out to five gates
xa2 n2 a2n vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xa2inv a2n a2i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xgap2 p2i t2 t2n vdd vss phases_rc rl=265 cs=4 $ the non-overlap gap, about 12 ns
cw_p2i p2i vss 5f
cw_a2i a2i vss 3f

* Mode capture, half a clock from the controller, which changes the modes just after a rising clk
* edge: the capture latches are transparent in the gap after phase 1, from ck1s's rise, which ends
* p1, to p2n's fall, which starts p2, and close 25 to 45 ns after the falling clk edge. They share one
* buffered pair (ca, cab). Both ends of that window are edges of the loaded phase outputs, which
* every transient resolves.
xcab ck1s p2n cab vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ four gates and four keepers
xca cab ca vdd vss phases_inv nwidth=0.84 pwidth=1.68 $ four gates and four keepers
cw_ca ca vss 3f
cw_cab cab vss 3f
xcap_rst rst_next ca cab rsta vdd vss phases_latch
xcap_hold hold_next ca cab holda vdd vss phases_latch
xcap_step2 step2_next ca cab step2a vdd vss phases_latch
xcap_pre pre_next ca cab prea vdd vss phases_latch

* Mode update: the update latches are transparent from about 4 ns after p2 falls (wo), when every
* phase output is down, to the falling clk edge (ck1b), so the modes change only in the gap before
* p1 rises, and stay open through phase 1 while the capture latches hold. They close some 25 ns
* before the capture latches open, and open some 460 ns after those have closed. No window is
* shorter than half a clock less the extension, so no step of a transient can pass over one. One
* squared and buffered pair (w, wn) clocks the four.
xwo p2n wo wob vdd vss phases_rc rl=180 cs=3.5 $ about 4 ns after p2 falls
xwob wo wos vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ squared complement of wo
xwin wos ck1b ca w vdd vss phases_nor3 nwidth=0.84 pwidth=2.52 $ four gates and four keepers; rises only once the capture latches are shut
xwinn w wn vdd vss phases_inv nwidth=0.84 pwidth=1.68 $ four gates and four keepers
cw_w w vss 3f
cw_wn wn vss 3f
xmode_rst rsta w wn pdi rstq vdd vss phases_latch_clear
xmode_hold holda w wn pdi holdq vdd vss phases_latch_clear
xmode_step2 step2a w wn pdi step2q vdd vss phases_latch_clear
xmode_pre prea w wn pdbi preq vdd vss phases_latch_set

* mode complements
xrstinv rstq rstqb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xholdinv holdq holdqb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xstep2inv step2q step2qb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xpreinv preq preqb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum

* first-integrator reset: rst or transfer
xtransfer holdq step2qb transfern vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum, changes only in the gap
xrst1 rstqb transfern rst1i vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum, changes only in the gap

* gated phases
xp1s1 p1i step2qb p1s1n vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width for a sharp gated edge
xp1s2 p1i step2q p1s2n vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width for a sharp gated edge
xp1h p1i holdqb p1hn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width for a sharp gated edge
xp1ah a1i holdqb p1ahn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width for a sharp gated edge
xp2h p2i holdqb p2hn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width for a sharp gated edge

* strobe while the gated clk is low: it rises as clk falls and falls just ahead of p2
xstbinv ck2 stbn vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xstbout stbn stb vdd vss phases_inv nwidth=1 pwidth=2.5 $ 250 fF under 2 ns, as phases_out

* output drivers, true side from the inverted node and complement from the true node
xo_p1 p1n p1i p1 p1b vdd vss phases_out
xo_p1a a1n a1i p1a p1ab vdd vss phases_out
xo_p2 p2n p2i p2 p2b vdd vss phases_out
xo_p2a a2n a2i p2a p2ab vdd vss phases_out
xo_p1s1 p1s1n p1s1 p1s1b vdd vss phases_outn
xo_p1s2 p1s2n p1s2 p1s2b vdd vss phases_outn
xo_p1h p1hn p1h p1hb vdd vss phases_outn
xo_p1ah p1ahn p1ah p1ahb vdd vss phases_outn
xo_p2h p2hn p2h p2hb vdd vss phases_outn
xo_rst1 rst1i rst1 rst1b vdd vss phases_outp
xo_rst2 rstqb rstq rst2 rst2b vdd vss phases_out
xo_pre preqb preq pre preb vdd vss phases_out
xo_pd pdbi pdi pdo pdob vdd vss phases_out
.ends

* sizes of the gate helpers come from each instance
.subckt phases_inv a y vdd vss nwidth=0.42 pwidth=0.84 nlength=0.15 plength=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l={nlength} ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l={plength} ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends

* input b sits next to the rails, in this gate and in phases_nor2
.subckt phases_nand2 a b y vdd vss nwidth=0.42 pwidth=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends

.subckt phases_nor2 a b y vdd vss nwidth=0.42 pwidth=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends

.subckt phases_nor3 a b c y vdd vss nwidth=0.42 pwidth=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a mida vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb mida b midb vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpc midb c vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends

* Delay: y follows a on both edges, late by about 0.7 R C, and yn is its complement. The kit's high-resistance poly (0.35 um
* wide, about 1 kohm an um) charges a MIM capacitor (about 2 fF an um^2); one minimum inverter
* switches on the slow node and a second squares its edge. rl and cs set the length and the side.
.subckt phases_rc a y yn vdd vss rl=150 cs=4.5
xr a x vss sky130_fd_pr__res_high_po w=0.35 l={rl}
xc x vss sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}
xs x yn vdd vss phases_inv nwidth=0.42 pwidth=0.84 nlength=0.5 plength=0.5 $ the one stage on the slow node, long enough to limit its crowbar current
xq yn y vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ squares the edge
cw_x x vss 2f
cw_yn yn vss 1f
.ends

* output pair: an is the inverted signal, a the true one
.subckt phases_out an a y yb vdd vss
* 250 fF under 2 ns
xy an y vdd vss phases_inv nwidth=1 pwidth=2.5
xyb a yb vdd vss phases_inv nwidth=1 pwidth=2.5
.ends

* output pair from the inverted signal only
.subckt phases_outn an y yb vdd vss
xa an a vdd vss phases_inv nwidth=0.42 pwidth=0.84
xo an a y yb vdd vss phases_out
.ends

* output pair from the true signal only
.subckt phases_outp a y yb vdd vss
xan a an vdd vss phases_inv nwidth=0.42 pwidth=0.84
xo an a y yb vdd vss phases_out
.ends

* clocked inverter, driving y only while en is high (enb low)
.subckt phases_cinv a en enb y vdd vss nwidth=0.42 pwidth=0.42
xna y en nmid vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb nmid a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y enb pmid vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb pmid a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends

* Static latch, transparent while ck is high (ckb low), q the complement of d. The clock pair comes
* from outside and is shared by the latches of one domain; the keeper is clocked off while the input
* gate conducts, so that nothing fights the input. q comes from its own inverter, outside the loop,
* so that the charge of a next latch's node, when that latch opens onto q, stays out of this loop.
* The loop's nodes carry 10 fF (wire and a spare gate), so that a stored level that moves is a
* charge the error control of a transient sees.
.subckt phases_latch d ck ckb q vdd vss
xtn d ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp d ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi m mb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xf mb ckb ck m vdd vss phases_cinv
xo m q vdd vss phases_inv nwidth=0.42 pwidth=0.84
cw_m m vss 10f
cw_mb mb vss 10f
.ends

* as phases_latch, q held low while r is high
.subckt phases_latch_clear d ck ckb r q vdd vss
xtn d ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp d ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi s r q vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xf q ckb ck s vdd vss phases_cinv
cw_s s vss 20f
cw_q q vss 20f
.ends

* as phases_latch, q held high while setb is low
.subckt phases_latch_set d ck ckb setb q vdd vss
xtn d ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp d ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi s setb q vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xf q ckb ck s vdd vss phases_cinv
cw_s s vss 20f
cw_q q vss 20f
.ends
