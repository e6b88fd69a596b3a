.subckt integ1 vdd vss inp inn w2p w2n refp refn vcm vcmi vcmref dh dl vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb outp outn w1p w1n

* amplifier and common-mode loop
xota vdd vss sump sumn outp outn cmc vbn vbnc vbp vbpc ota1
xcmfb vdd vss w1p w1n vcm vcmref cmc p1 p1b p2 p2b pre preb cmfb1

* integrating caps, 8 x 1 pF a side; ci1p closes the loop from the n output to the p summing node
xci1p1 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p2 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p3 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p4 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p5 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p6 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p7 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1p8 sump w1n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n1 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n2 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n3 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n4 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n5 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n6 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n7 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1n8 sumn w1p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* input sampling caps, 2 x 1 pF a side
xcs1p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* feedback dac, its top plates shared with the sampling caps
xdac vdd vss refp refn vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b topp topn dac

* input multiplexer: input in step 1, held residue in step 2, two units each for 2 pF
xsip inp botp p1s1 p1s1b vdd vss tgate2
xsin inn botn p1s1 p1s1b vdd vss tgate2
xswp w2p botp p1s2 p1s2b vdd vss tgate2
xswn w2n botn p1s2 p1s2b vdd vss tgate2

* bottom plates joined in phi2, so the input common mode moves no charge
xsb botp botn p2 p2b vdd vss tgate2

* top plates: vcmi in phi1, the opposite summing node in phi2, since a bottom plate falling from
* the input to the common mode would otherwise invert; four units each, since they carry 6 pF
xstp topp vcmi p1a p1ab vdd vss tgate4
xstn topn vcmi p1a p1ab vdd vss tgate4
xsgp topp sumn p2a p2ab vdd vss tgate4
xsgn topn sump p2a p2ab vdd vss tgate4

* reset in the reset and transfer clocks
xsrp sump w1n rst1 rst1b vdd vss tgate
xsrn sumn w1p rst1 rst1b vdd vss tgate

* amplifier inputs held at vcmi while preset
xspp sump vcmi pre preb vdd vss tgate
xspn sumn vcmi pre preb vdd vss tgate

.ends
