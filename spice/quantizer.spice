.subckt quantizer vdd vss inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl

* p side summing caps, 50 fF units: input 1, w1 4 + 4, w2 3
xcup sump bup sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF unit, top plate on the comparator side
xcw1ap1 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1ap2 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1ap3 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1ap4 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1bp1 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw1bp2 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw1bp3 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw1bp4 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw2p1 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit
xcw2p2 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit
xcw2p3 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit

* p side bottom plates, unit switches: 200 fF settle within 1 ns at ss cold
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

* n side summing caps, 50 fF units: input 1, w1 4 + 4, w2 3
xcun sumn bun sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ 50 fF unit, top plate on the comparator side
xcw1an1 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1an2 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1an3 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1an4 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in both steps
xcw1bn1 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw1bn2 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw1bn3 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw1bn4 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, half of w1 used in step 1 only
xcw2n1 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit
xcw2n2 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit
xcw2n3 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit

* n side bottom plates, as the p side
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

* top-plate reset
xsrp sump vcm p2 p2b vdd vss tgate
xsrn sumn vcm p2 p2b vdd vss tgate

* threshold replicas; the comparators kick the summing nodes by some 20 mV common mode at the strobe,
* and the same 12 units on each threshold input make the thresholds move with them, which keeps the trip point within a few mV
xrthp thp thplocal vss sky130_fd_pr__res_high_po w=0.5 l=150  $ about 100 kohm: holds the kick through the decision, recovers in about 60 ns, passes none of it to the ladder
xrthn thn thnlocal vss sky130_fd_pr__res_high_po w=0.5 l=150  $ matches xrthp
xcthp1 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp2 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp3 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp4 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp5 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp6 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp7 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp8 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp9 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp10 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp11 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthp12 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn1 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn2 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn3 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn4 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn5 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn6 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn7 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn8 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn9 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn10 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn11 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node
xcthn12 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ unit, as on the summing node

* comparators; the low one sees the sum inverted
xhigh vdd vss sump sumn thplocal thnlocal stb qhigh qhighb comparator
xlow vdd vss sumn sump thplocal thnlocal stb qlow qlowb comparator

* output buffers
xdhp dh qhighb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 50 fF in about 0.3 ns
xdhn dh qhighb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 fF in about 0.3 ns
xdlp dl qlowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xdhp
xdln dl qlowb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xdhn

* wiring
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_thplocal thplocal vss 5f
cw_thnlocal thnlocal vss 5f
cw_vcm vcm vss 10f
cw_stb stb vss 5f
.ends
