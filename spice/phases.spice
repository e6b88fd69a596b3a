.subckt phases vdd vss clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab
+ p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb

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
xen1d1 en1 en1e vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75 $ long channels, about 2 ns a stage
xen1d2 en1e en1d vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75 $ long channels, about 2 ns a stage
xg2 en1d clk g2 vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum, small load on clk
xen2 g2 en2b en2 vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum latch
xen2b pdbi en2 en2b vdd vss phases_nand2 nwidth=0.42 pwidth=0.42 $ minimum latch

* gated clocks
* The p2 side is enabled a few ns after en2, when clk has finished the rising edge that set it.
xen2d1 en2b en2e vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75 $ long channels, about 2 ns a stage
xen2d2 en2e en2bd vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75 $ long channels, about 2 ns a stage
xck1 en2 clk ck1b vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ double width drives the p1 loop and capture clock
xck2 en2bd clk ck2 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xck2inv ck2 ck2b vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
cw_clk clk vss 3f
cw_ck1b ck1b vss 3f
cw_ck2b ck2b vss 3f

* phase 1 outlasts clk by about 25 ns, so that the comparators, strobed as clk falls,
* decide while the quantizer's bottom plates are still driven
xhold1 ck1b hold1 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3 $ long channels, slow stage
xhold2 hold1 hold2 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3 $ long channels, slow stage
xhold3 hold2 hold3 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3 $ long channels, slow stage
xhold4 hold3 hold4 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3 $ long channels, slow stage
xck1s ck1b hold4 ck1sn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84 $ rises at once with clk, falls late
xck1sinv ck1sn ck1s vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum

* non-overlap loop, phase 1
xn1 ck1s t2 n1 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xe1 n1 e1a vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675 $ long channels set the early fall, about 4 ns
xe1b e1a d1 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675 $ long channels set the early fall, about 4 ns
* phase 1 and its early phase are held high in power-down, so that every sampling plate stays tied to
* its phi1 source and no plate floats to a rail to dump its charge at the first phase after release
xp1nor n1 d1 pdi p1n vdd vss phases_nor3 nwidth=0.42 pwidth=2.52 $ series pfets six times the nfet
xp1inv p1n p1i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ fans out to six gates
xa1 n1 pdi a1n vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xa1inv a1n a1i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xgap1 p1i t1 m1 vdd vss phases_gap
cw_p1i p1i vss 5f
cw_a1i a1i vss 3f

* non-overlap loop, phase 2
xn2 ck2b t1 n2 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xe2 n2 e2a vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675 $ long channels set the early fall, about 4 ns
xe2b e2a d2 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675 $ long channels set the early fall, about 4 ns
xp2nor n2 d2 p2n vdd vss phases_nor2 nwidth=0.42 pwidth=1.68 $ series pfets four times the nfet
xp2inv p2n p2i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ fans out to five gates
xa2 n2 a2n vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xa2inv a2n a2i vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xgap2 p2i t2 m2 vdd vss phases_gap
cw_p2i p2i vss 5f
cw_a2i a2i vss 3f

* mode capture on the gated rising edge
xcka ck1b cka vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum, four flops
xcap_rst rst_next cka rsta vdd vss phases_dff
xcap_hold hold_next cka holda vdd vss phases_dff
xcap_step2 step2_next cka step2a vdd vss phases_dff
xcap_pre pre_next cka prea vdd vss phases_dff
cw_cka cka vss 3f

* mode update in the gap after p2 falls
* The update edge is a tap of the p2 gap delay, so it follows the fall of p2 and leads the rise of p1 at every corner.
xckm m2 ckmb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ sharpens the slow tap edge, four flops
xmode_rst rsta ckmb pdi pdbi rstq vdd vss phases_dffr
xmode_hold holda ckmb pdi pdbi holdq vdd vss phases_dffr
xmode_step2 step2a ckmb pdi pdbi step2q vdd vss phases_dffr
xmode_pre prea ckmb pdi pdbi preq vdd vss phases_dffs
cw_ckmb ckmb vss 3f

* mode complements
xrstinv rstq rstqb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xholdinv holdq holdqb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum
xstep2inv step2q step2qb vdd vss phases_inv nwidth=0.42 pwidth=0.84 $ minimum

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
xo_rst2 rstq rst2 rst2b vdd vss phases_outp
xo_pre preq pre preb vdd vss phases_outp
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

* gap delay: six long-channel stages, tap m after two of them
.subckt phases_gap a y m vdd vss
* long channels set about 2 ns a stage at tt
xs1 a s1 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs2 s1 m vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs3 m s3 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs4 s3 s4 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs5 s4 s5 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs6 s5 y vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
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

* static flip-flop on the rising edge of ck
* The keepers are clocked off while the gate ahead of them conducts, and ck is inverted inside each
* flop, so no keeper fights its input and the keepers can be of normal strength. Each latch drives the
* next stage through its own output gate (mo, q) to keep the charge of the node it opens onto out of
* its loop. With one gate serving both, that charge tipped the master in simulation.
.subckt phases_dff d ck q vdd vss
xckn ck cn vdd vss phases_inv nwidth=0.42 pwidth=0.84
xckp cn cp vdd vss phases_inv nwidth=0.42 pwidth=0.84

* master, open while ck is low
xtin_n d cn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d cp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m mb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xmf mb cp cn m vdd vss phases_cinv
xmo m mo vdd vss phases_inv nwidth=0.42 pwidth=0.84

* slave, open while ck is high
xts_n mo cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_p mo cn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi s sb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xsf sb cn cp s vdd vss phases_cinv
xso s q vdd vss phases_inv nwidth=0.42 pwidth=0.84
.ends

* as phases_dff, q cleared while r is high (rb its complement)
.subckt phases_dffr d ck r rb q vdd vss
xckn ck cn vdd vss phases_inv nwidth=0.42 pwidth=0.84
xckp cn cp vdd vss phases_inv nwidth=0.42 pwidth=0.84

* master, open while ck is low
xtin_n d cn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d cp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m rb mb vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xmf mb cp cn m vdd vss phases_cinv
xmo m rb mo vdd vss phases_nand2 nwidth=0.42 pwidth=0.42

* slave, open while ck is high
xts_n mo cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_p mo cn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi s r sb vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xsf sb cn cp s vdd vss phases_cinv
xso s r q vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
.ends

* as phases_dff, q set while set is high (setb its complement)
.subckt phases_dffs d ck set setb q vdd vss
xckn ck cn vdd vss phases_inv nwidth=0.42 pwidth=0.84
xckp cn cp vdd vss phases_inv nwidth=0.42 pwidth=0.84

* master, open while ck is low
xtin_n d cn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d cp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m set mb vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xmf mb cp cn m vdd vss phases_cinv
xmo m set mo vdd vss phases_nor2 nwidth=0.42 pwidth=0.84

* slave, open while ck is high
xts_n mo cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_p mo cn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi s setb sb vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xsf sb cn cp s vdd vss phases_cinv
xso s setb q vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
.ends
