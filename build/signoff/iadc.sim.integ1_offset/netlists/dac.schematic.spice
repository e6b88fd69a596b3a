* dac
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt dac vdd vss refp refn vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b platep platen
xdhinvp dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhinvn dhb dh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlinvp dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlinvn dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupnandp1 upb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupnandp2 upb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupnandp3 upb dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupnandn1 upb p2 upnandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupnandn2 upnandm1 dh upnandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupnandn3 upnandm2 dlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdownnandp1 downb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnandp2 downb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnandp3 downb dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnandn1 downb p2 downnandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdownnandn2 downnandm1 dl downnandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdownnandn3 downnandm2 dhb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzeronandp1 zerob p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzeronandp2 zerob dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzeronandp3 zerob dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzeronandn1 zerob p2 zeronandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzeronandn2 zeronandm1 dhb zeronandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzeronandn3 zeronandm2 dlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupinvp up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupinvn up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdowninvp down downb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdowninvn down downb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzeroinvp zero zerob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzeroinvn zero zerob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp1 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp4 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xspup1 bp refp up upb vdd vss tgate
xspup2 bp refp up upb vdd vss tgate
xspdown1 bp refn down downb vdd vss tgate
xspdown2 bp refn down downb vdd vss tgate
xspzero1 bp vcm zero zerob vdd vss tgate
xspzero2 bp vcm zero zerob vdd vss tgate
xspcm1 bp vcm p1s1 p1s1b vdd vss tgate
xspcm2 bp vcm p1s1 p1s1b vdd vss tgate
xspw21 bp w2p p1s2 p1s2b vdd vss tgate
xspw22 bp w2p p1s2 p1s2b vdd vss tgate
xcn1 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn4 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsnup1 bn refn up upb vdd vss tgate
xsnup2 bn refn up upb vdd vss tgate
xsndown1 bn refp down downb vdd vss tgate
xsndown2 bn refp down downb vdd vss tgate
xsnzero1 bn vcm zero zerob vdd vss tgate
xsnzero2 bn vcm zero zerob vdd vss tgate
xsncm1 bn vcm p1s1 p1s1b vdd vss tgate
xsncm2 bn vcm p1s1 p1s1b vdd vss tgate
xsnw21 bn w2n p1s2 p1s2b vdd vss tgate
xsnw22 bn w2n p1s2 p1s2b vdd vss tgate
xcda1 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda2 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda3 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda4 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb1 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb2 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb3 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb4 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsdarefp1 dummya refp zero zerob vdd vss tgate
xsdarefp2 dummya refp zero zerob vdd vss tgate
xsdacm1 dummya vcm zerob zero vdd vss tgate
xsdacm2 dummya vcm zerob zero vdd vss tgate
xsdbrefn1 dummyb refn zero zerob vdd vss tgate
xsdbrefn2 dummyb refn zero zerob vdd vss tgate
xsdbcm1 dummyb vcm zerob zero vdd vss tgate
xsdbcm2 dummyb vcm zerob zero vdd vss tgate
xsdtop dummytop vcm p1 p1b vdd vss tgate
cw_platep platep vss 10f
cw_platen platen vss 10f
cw_bp bp vss 10f
cw_bn bn vss 10f
cw_dummya dummya vss 10f
cw_dummyb dummyb vss 10f
cw_zero zero vss 10f
cw_zerob zerob vss 10f
cw_up up vss 5f
cw_upb upb vss 5f
cw_down down vss 5f
cw_downb downb vss 5f
.ends dac
