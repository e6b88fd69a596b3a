* The cells of bench ota2_ac
* bias
.subckt bias vdd vss ibias pd pdb vbn vbnc vbp vbpc
xpinup ibias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinswn ibias pdb vbnc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpinswp ibias pd vbnc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref1 vbnc rmid vss sky130_fd_pr__res_high_po w=0.35 l=37
xrref2 rmid vbn vss sky130_fd_pr__res_high_po w=0.35 l=37
xncref1 vbn vbnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncref2 vbn vbnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref2 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp1 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp3 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp4 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp1 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp2 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp3 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp4 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp1 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp2 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp3 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp4 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpp1 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp2 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp3 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp4 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc1 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncc1 vbpc vbnc nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoffa vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoffb vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoffa vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoffb vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
.ends bias

* ota2
.subckt ota2 vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcp1 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp5 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasp1 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp2 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp3 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasp1 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp2 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp3 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp sinkp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=3 ad=1.28 as=1.28 pd=9.38 ps=9.38
xsrcn1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn2 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn1 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn2 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn3 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasn1 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn2 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn3 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn sinkn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=3 ad=1.28 as=1.28 pd=9.38 ps=9.38
cw_tail tail vss 3f
cw_foldp foldp vss 3f
cw_foldn foldn vss 3f
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_cmc cmc vss 3f
.ends ota2

* cmfb
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt cmfb vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b pre preb
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1tp topp vcm p1 p1b vdd vss tgate
xr1tn topn vcm p1 p1b vdd vss tgate
xr1bp botp vcmref p1 p1b vdd vss tgate
xr1bn botn vcmref p1 p1b vdd vss tgate
xr2tp topp outp p2 p2b vdd vss tgate
xr2tn topn outn p2 p2b vdd vss tgate
xr2bp botp cmc p2 p2b vdd vss tgate
xr2bn botn cmc p2 p2b vdd vss tgate
xpop outp vcm pre preb vdd vss tgate
xpon outn vcm pre preb vdd vss tgate
xpoc cmc vcmref pre preb vdd vss tgate
xptp topp vcm pre preb vdd vss tgate
xptn topn vcm pre preb vdd vss tgate
xpbp botp vcmref pre preb vdd vss tgate
xpbn botn vcmref pre preb vdd vss tgate
cw_cmc cmc vss 3f
cw_topp topp vss 2f
cw_topn topn vss 2f
cw_botp botp vss 2f
cw_botn botn vss 2f
.ends cmfb
