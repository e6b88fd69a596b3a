.subckt dac vdd vss refp refn vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b platep platen

* decision complements
xdhinvp dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the decision lines
xdhinvn dhb dh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the decision lines
xdlinvp dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the decision lines
xdlinvn dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the decision lines

* level decode in phi2; dh and dl both high selects no level, so refp never meets refn
xupnandp1 upb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xupnandp2 upb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xupnandp3 upb dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xupnandn1 upb p2 upnandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xupnandn2 upnandm1 dh upnandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xupnandn3 upnandm2 dlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xdownnandp1 downb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xdownnandp2 downb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xdownnandp3 downb dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xdownnandn1 downb p2 downnandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xdownnandn2 downnandm1 dl downnandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xdownnandn3 downnandm2 dhb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xzeronandp1 zerob p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xzeronandp2 zerob dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xzeronandp3 zerob dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parallel pfets at unit width
xzeronandn1 zerob p2 zeronandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xzeronandn2 zeronandm1 dhb zeronandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xzeronandn3 zeronandm2 dlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series nfets 1.5 times wider
xupinvp up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives about 60 fF of switch gates within 1 ns
xupinvn up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 60 fF of switch gates within 1 ns
xdowninvp down downb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives about 60 fF of switch gates within 1 ns
xdowninvn down downb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 60 fF of switch gates within 1 ns
xzeroinvp zero zerob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives about 90 fF of switch gates within 1 ns
xzeroinvn zero zerob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives about 90 fF of switch gates within 1 ns

* p side feedback cap, 4 x 1 pF
xcp1 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side
xcp2 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side
xcp3 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side
xcp4 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side

* p side bottom-plate switches, two units each: 4 pF settle with about 9 ns at ss cold
xspup bp refp up upb vdd vss tgate2
xspdown bp refn down downb vdd vss tgate2
xspzero bp vcm zero zerob vdd vss tgate2
xspcm bp vcm p1s1 p1s1b vdd vss tgate2
xspw2 bp w2p p1s2 p1s2b vdd vss tgate2

* n side feedback cap, 4 x 1 pF
xcn1 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side
xcn2 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side
xcn3 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side
xcn4 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, top plate to the amplifier side

* n side bottom-plate switches, two units each: 4 pF settle with about 9 ns at ss cold
xsnup bn refn up upb vdd vss tgate2
xsndown bn refp down downb vdd vss tgate2
xsnzero bn vcm zero zerob vdd vss tgate2
xsncm bn vcm p1s1 p1s1b vdd vss tgate2
xsnw2 bn w2n p1s2 p1s2b vdd vss tgate2

* plates joined through phi1 until the residue switches close
* In step 1 the join lasts the whole of phi1, beside the switches to vcm. It was drawn for step 2,
* where it joins the plates only while p1s2 rises: the residue switches that closed 25 ns into phi1
* behind it gave wrong codes, and are back on phi1.
xeqp1 eqm p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pfets twice the nfets
xeqp2 eq p1s2 eqm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pfets twice the nfets
xeqn1 eq p1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 15 fF nfet gate of the switch
xeqn2 eq p1s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the join as soon as the residue switches close
xeqinvp eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the 50 fF pfet gate of the switch
xeqinvn eqb eq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the 50 fF pfet gate of the switch
xseq bp bn eq eqb vdd vss tgate4  $ 2 pF in series settle in a few ns at ss cold

* dummy pair, equal to the feedback caps, top plates joined
xcda1 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcda2 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcda3 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcda4 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcdb1 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcdb2 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcdb3 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap
xcdb4 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF, matches the feedback cap

* dummy switches, the same units as the feedback switches so the reference sees the same settling
xsdarefp dummya refp zero zerob vdd vss tgate2
xsdacm dummya vcm zerob zero vdd vss tgate2
xsdbrefn dummyb refn zero zerob vdd vss tgate2
xsdbcm dummyb vcm zerob zero vdd vss tgate2
xsdtop dummytop vcm p1 p1b vdd vss tgate

.ends
