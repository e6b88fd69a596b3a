* dac
.subckt tgate2 a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tgate2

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
xspup bp refp up upb vdd vss tgate2
xspdown bp refn down downb vdd vss tgate2
xspzero bp vcm zero zerob vdd vss tgate2
xspcm bp vcm p1s1 p1s1b vdd vss tgate2
xspw2 bp w2p p1s2 p1s2b vdd vss tgate2
xcn1 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn4 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsnup bn refn up upb vdd vss tgate2
xsndown bn refp down downb vdd vss tgate2
xsnzero bn vcm zero zerob vdd vss tgate2
xsncm bn vcm p1s1 p1s1b vdd vss tgate2
xsnw2 bn w2n p1s2 p1s2b vdd vss tgate2
xcda1 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda2 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda3 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda4 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb1 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb2 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb3 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb4 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsdarefp dummya refp zero zerob vdd vss tgate2
xsdacm dummya vcm zerob zero vdd vss tgate2
xsdbrefn dummyb refn zero zerob vdd vss tgate2
xsdbcm dummyb vcm zerob zero vdd vss tgate2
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
