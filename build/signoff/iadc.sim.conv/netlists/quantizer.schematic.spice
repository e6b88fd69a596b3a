* quantizer
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt comparator vdd vss inp inn thp thn ck q qb
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckin cki ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail cki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthn left thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthp right thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl outl outr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr outr outl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprol outl cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpror outr cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpril left cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprir right cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp set outl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn set outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetp reset outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn reset outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp1 qtop reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 q qb qtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp1 qbtop set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbp2 qb q qbtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_outl outl vss 2f
cw_outr outr vss 2f
cw_cki cki vss 3f
.ends comparator

.subckt quantizer vdd vss inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl
xcup sump bup sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap1 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap2 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap3 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap4 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp1 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp2 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp3 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp4 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2p1 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2p2 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2p3 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsup1 bup inp p1s1 p1s1b vdd vss tgate
xsup2 bup vcm p1s2 p1s2b vdd vss tgate
xsup3 bup vcm p2 p2b vdd vss tgate
xsw1ap1 bw1ap w1p p1s1 p1s1b vdd vss tgate
xsw1ap2 bw1ap w1p p1s2 p1s2b vdd vss tgate
xsw1ap3 bw1ap vcm p2 p2b vdd vss tgate
xsw1bp1 bw1bp w1p p1s1 p1s1b vdd vss tgate
xsw1bp2 bw1bp vcm p1s2 p1s2b vdd vss tgate
xsw1bp3 bw1bp vcm p2 p2b vdd vss tgate
xsw2p1 bw2p w2p p1s1 p1s1b vdd vss tgate
xsw2p2 bw2p w2p p1s2 p1s2b vdd vss tgate
xsw2p3 bw2p vcm p2 p2b vdd vss tgate
xcun sumn bun sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an1 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an2 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an3 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an4 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn1 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn2 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn3 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn4 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n1 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n2 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n3 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsun1 bun inn p1s1 p1s1b vdd vss tgate
xsun2 bun vcm p1s2 p1s2b vdd vss tgate
xsun3 bun vcm p2 p2b vdd vss tgate
xsw1an1 bw1an w1n p1s1 p1s1b vdd vss tgate
xsw1an2 bw1an w1n p1s2 p1s2b vdd vss tgate
xsw1an3 bw1an vcm p2 p2b vdd vss tgate
xsw1bn1 bw1bn w1n p1s1 p1s1b vdd vss tgate
xsw1bn2 bw1bn vcm p1s2 p1s2b vdd vss tgate
xsw1bn3 bw1bn vcm p2 p2b vdd vss tgate
xsw2n1 bw2n w2n p1s1 p1s1b vdd vss tgate
xsw2n2 bw2n w2n p1s2 p1s2b vdd vss tgate
xsw2n3 bw2n vcm p2 p2b vdd vss tgate
xsrp sump vcm p2 p2b vdd vss tgate
xsrn sumn vcm p2 p2b vdd vss tgate
xrthp thp thplocal vss sky130_fd_pr__res_high_po w=0.5 l=150
xrthn thn thnlocal vss sky130_fd_pr__res_high_po w=0.5 l=150
xcthp1 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp2 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp3 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp4 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp5 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp6 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp7 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp8 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp9 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp10 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp11 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp12 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn1 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn2 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn3 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn4 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn5 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn6 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn7 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn8 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn9 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn10 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn11 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn12 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhigh vdd vss sump sumn thplocal thnlocal stb qhigh qhighb comparator
xlow vdd vss sumn sump thplocal thnlocal stb qlow qlowb comparator
xdhp dh qhighb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhn dh qhighb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp dl qlowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdln dl qlowb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_thplocal thplocal vss 5f
cw_thnlocal thnlocal vss 5f
cw_vcm vcm vss 10f
cw_stb stb vss 5f
.ends quantizer
