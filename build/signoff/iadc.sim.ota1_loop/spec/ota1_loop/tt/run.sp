* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.param vrefp=1.35
.param vrefn=0.45
.param ibias=5e-06
.include cells.spice
.subckt integ1 vdd vss inp inn w2p w2n refp refn vcm vcmi vcmref dh dl vbn vbnc vbp vbpc  p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb outp outn w1p w1n
xota vdd vss sump sumn outp outn cmc vbn vbnc vbp vbpc ota1
xcmfb vdd vss w1p w1n vcm vcmref cmc p1 p1b p2 p2b pre preb cmfb1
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
xcs1p1 topp botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1p2 topp botp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1n1 topn botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs1n2 topn botn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac vdd vss refp refn vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b topp topn dac
xsip inp botp p1s1 p1s1b vdd vss tgate2
xsin inn botn p1s1 p1s1b vdd vss tgate2
xswp w2p botp p1s2 p1s2b vdd vss tgate2
xswn w2n botn p1s2 p1s2b vdd vss tgate2
xsb botp botn p2 p2b vdd vss tgate2
xstp topp vcmi p1a p1ab vdd vss tgate4
xstn topn vcmi p1a p1ab vdd vss tgate4
xsgp topp sumn p2a p2ab vdd vss tgate4
xsgn topn sump p2a p2ab vdd vss tgate4
xsrp sump w1n rst1 rst1b vdd vss tgate
xsrn sumn w1p rst1 rst1b vdd vss tgate
xspp sump vcmi pre preb vdd vss tgate
xspn sumn vcmi pre preb vdd vss tgate
cw_botp botp vss 110f
cw_botn botn vss 110f
cw_topp topp vss 40f
cw_topn topn vss 40f
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_w1p w1p vss 420f
cw_w1n w1n vss 420f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends
.subckt integ2 vdd vss w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc  p1 p1b p1a p1ab p2 p2b p1h p1hb p2h p2hb rst2 rst2b pre preb outp outn w2p w2n
xota vdd vss sump sumn outp outn cmc vbn vbnc vbp vbpc ota2
xcmfb vdd vss w2p w2n vcm vcmref cmc p1 p1b p2 p2b pre preb cmfb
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
xsbp w1p botp p1h p1hb vdd vss tgate
xsbn w1n botn p1h p1hb vdd vss tgate
xsbb botp botn p2h p2hb vdd vss tgate
xstp topp vcmi p1a p1ab vdd vss tgate
xstn topn vcmi p1a p1ab vdd vss tgate
xsgp topp sumn p2h p2hb vdd vss tgate
xsgn topn sump p2h p2hb vdd vss tgate
xsrpn sump rst2 w2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrpp sump rst2b w2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrnn sumn rst2 w2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrnp sumn rst2b w2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp sump vcmi pre preb vdd vss tgate
xspn sumn vcmi pre preb vdd vss tgate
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
.param p1v=0 p2v=0 p1s1v=0 dmv=0 dmi=0 cmv=0 cmi=0
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
vvcm vcm 0 {(vrefp + vrefn)/2}
vvcmi vcmi 0 {vrefn + 14*(vrefp - vrefn)/24}
ibias vbench ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p
vpd pd 0 0
vpdb pdb 0 {vdd}
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1n
cinn inn 0 1n
xbias vdd 0 ibias pd pdb vbn vbnc vbp vbpc bias
vp1 p1 0 {p1v*vdd}
vp1b p1b 0 {vdd - p1v*vdd}
vp2 p2 0 {p2v*vdd}
vp2b p2b 0 {vdd - p2v*vdd}
vp1s1 p1s1 0 {p1s1v*vdd}
vp1s1b p1s1b 0 {vdd - p1s1v*vdd}
vlow low 0 0
vhigh high 0 {vdd}
bservo servo 0 v = 0.6375 + 30*((v(w1p) + v(w1n))/2 - v(vcm))
rservo servo vcmref 1k
cservo vcmref 0 1
vtp w1p outp dc 0 ac {dmv/2 + cmv}
vtn w1n outn dc 0 ac {-dmv/2 + cmv}
itp 0 w1p dc 0 ac {dmi/2 + cmi}
itn 0 w1n dc 0 ac {-dmi/2 + cmi}
xint1 vdd 0 inp inn w2p w2n refp refn vcm vcmi vcmref low low vbn vbnc vbp vbpc  p1 p1b p1 p1b p2 p2b p2 p2b p1s1 p1s1b low high low high low high outp outn w1p w1n integ1
xint2 vdd 0 w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc  p1 p1b p1 p1b p2 p2b p1 p1b p2 p2b low high low high w2p w2n w2p w2n integ2
xquant vdd 0 inp inn w1p w1n w2p w2n vcm vcm vcm p1s1 p1s1b low high p2 p2b low dh dl quantizer
.control
set num_threads=1
let pm_worst = 1000
let cm_pm_worst = 1000
let phase = 1
while phase < 3
let in_phi1 = 2 - phase
let in_phi2 = phase - 1
alterparam p1v=$&in_phi1
alterparam p2v=$&in_phi2
alterparam p1s1v=$&in_phi1
let mode = 0
while mode < 2
let dm = 1 - mode
let cm = mode
alterparam dmv=$&dm
alterparam cmv=$&cm
alterparam dmi=0
alterparam cmi=0
reset
ac dec 20 10 2g
if mode = 0
let tv = -(v(outp) - v(outn))/(v(w1p) - v(w1n))
else
let tv = -(v(outp) + v(outn))/(v(w1p) + v(w1n))
end
set voltage_plot = $curplot
alterparam dmv=0
alterparam cmv=0
alterparam dmi=$&dm
alterparam cmi=$&cm
reset
ac dec 20 10 2g
let tv = {$voltage_plot}.tv
if mode = 0
let into_amplifier = i(vtp) - i(vtn)
else
let into_amplifier = (i(vtp) + i(vtn))/2
end
let ti = into_amplifier/(1 - into_amplifier)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing when loop_db=0 fall=1
meas ac phase_at_crossing find loop_deg at=crossing
let margin = 180 + phase_at_crossing
let dc_db = loop_db[0]
let crossing_mhz = crossing/1e6
if mode = 0
echo "phi$&phase differential: $&dc_db dB at 10 Hz, crossing $&crossing_mhz MHz, margin $&margin deg"
if margin < pm_worst
let pm_worst = margin
end
else
echo "phi$&phase common mode: $&dc_db dB at 10 Hz, crossing $&crossing_mhz MHz, margin $&margin deg"
if margin < cm_pm_worst
let cm_pm_worst = margin
end
end
let mode = mode + 1
end
let phase = phase + 1
end
echo "pm_deg = $&pm_worst"
echo "cm_pm_deg = $&cm_pm_worst"
.endc
.param vdd=1.8
.param vrefp=1.35
.param vrefn=0.45
.param ibias=5e-06
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
