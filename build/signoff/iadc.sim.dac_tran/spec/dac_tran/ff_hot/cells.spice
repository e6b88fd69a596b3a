* The cells of bench dac_tran
* ladder
.subckt ladder refp refn vss vcm vcmi vcmref thp thn
xr1 refn tap1 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr5 tap4 vcmref vss sky130_fd_pr__res_high_po w=1 l=21.9
xr6 vcmref tap6 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr11 tap10 thn vss sky130_fd_pr__res_high_po w=1 l=21.9
xr12 thn vcm vss sky130_fd_pr__res_high_po w=1 l=21.9
xr13 vcm thp vss sky130_fd_pr__res_high_po w=1 l=21.9
xr14 thp vcmi vss sky130_fd_pr__res_high_po w=1 l=21.9
xr15 vcmi tap15 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr24 tap23 refp vss sky130_fd_pr__res_high_po w=1 l=21.9
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi7 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi8 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi9 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi10 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp1 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp2 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp3 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp4 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp5 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn1 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn2 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn3 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn4 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn5 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmref1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmref2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmref3 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vcm vcm vss 10f
cw_vcmi vcmi vss 10f
cw_thp thp vss 5f
cw_thn thn vss 5f
cw_vcmref vcmref vss 5f
.ends ladder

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
