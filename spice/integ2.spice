.subckt integ2 vdd vss w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p1h p1hb p2h p2hb rst2 rst2b pre preb outp outn w2p w2n

* amplifier and common-mode loop
xota vdd vss sump sumn outp outn cmc vbn vbnc vbp vbpc ota2
xcmfb vdd vss w2p w2n vcm vcmref cmc p1 p1b p2 p2b pre preb cmfb

* ci2 six 50 fF units and cs2 eight, for a gain of 4/3
xci2p1 sump w2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p2 sump w2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p3 sump w2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p4 sump w2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p5 sump w2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2p6 sump w2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n1 sumn w2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n2 sumn w2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n3 sumn w2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n4 sumn w2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n5 sumn w2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xci2n6 sumn w2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p3 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p4 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p5 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p6 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p7 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2p8 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n3 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n4 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n5 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n6 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n7 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcs2n8 topn botn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* sampling of w1' in step 1 only; all four phases stay low in transfer and step 2
* the top plates cross to the opposite summing node, so that w2' follows w1' without inversion
xsbp w1p botp p1h p1hb vdd vss tgate
xsbn w1n botn p1h p1hb vdd vss tgate
xsbb botp botn p2h p2hb vdd vss tgate
* the top plates go back to vcmi in every phi1, hold included, so that they never float far
* from the held summing nodes
xstp topp vcmi p1a p1ab vdd vss tgate
xstn topn vcmi p1a p1ab vdd vss tgate
xsgp topp sumn p2h p2hb vdd vss tgate
xsgn topn sump p2h p2hb vdd vss tgate

* reset in the reset clock, regular-vt on purpose: low-vt leakage across up to 0.4 V
* would move the held residue by millivolts over the 33 us hold at ff hot
xsrpn sump rst2 w2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpp sump rst2b w2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnn sumn rst2 w2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp sumn rst2b w2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier inputs held at vcmi while preset
xspp sump vcmi pre preb vdd vss tgate
xspn sumn vcmi pre preb vdd vss tgate

* wire loads and bottom-plate parasitics
cw_botp botp vss 25f
cw_botn botn vss 25f
cw_topp topp vss 10f
cw_topn topn vss 10f
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_w2p w2p vss 60f
cw_w2n w2n vss 60f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends
