* run at ff, 1.9 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 
.temp 85
.param vdd=1.9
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
.subckt integ2 vdd vss w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc  p1 p1b p2 p2b p1h p1hb p1ah p1ahb p2h p2hb rst2 rst2b pre preb outp outn w2p w2n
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
xstp topp vcmi p1ah p1ahb vdd vss tgate
xstn topn vcmi p1ah p1ahb vdd vss tgate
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
.subckt modulator vdd vss inp inn refp refn ibias clk pd rst_next hold_next step2_next pre_next dh dl
xladder refp refn vss vcm vcmi vcmref thp thn ladder
xbias vdd vss ibias pdo pdob vbn vbnc vbp vbpc bias
xphases vdd vss clk pd rst_next hold_next step2_next pre_next  p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb  rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases
xinteg1 vdd vss inp inn w2p w2n refp refn vcm vcmi vcmref dh dl vbn vbnc vbp vbpc  p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb w1p w1n w1p w1n integ1
xinteg2 vdd vss w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc  p1 p1b p2 p2b p1h p1hb p1ah p1ahb p2h p2hb rst2 rst2b pre preb w2p w2n w2p w2n integ2
xquant vdd vss inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl quantizer
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p1s1 p1s1 vss 40f
cw_p1s1b p1s1b vss 40f
cw_p1s2 p1s2 vss 40f
cw_p1s2b p1s2b vss 40f
cw_stb stb vss 20f
cw_vcm vcm vss 60f
cw_vcmi vcmi vss 60f
cw_w1p w1p vss 30f
cw_w1n w1n vss 30f
cw_w2p w2p vss 40f
cw_w2n w2n vss 40f
cw_dh dh vss 20f
cw_dl dl vss 20f
.ends
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
rrefp refp_src refp 100
rrefn refn_src refn 100
crefp refp 0 100n
crefn refn 0 100n
ibias vbench ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p
vinp inp_src 0 1.05
vinn inn_src 0 0.75
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 1n
cinn inn 0 1n
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 10.8u {vdd} 10.805u 0)
rpd pd_src pd 50
xmod vdd 0 inp inn refp refn ibias clk pd rst_next hold_next step2_next pre_next dh dl modulator
aclkin [clk pd dh dl] [d_clk d_pd d_dh d_dl] adc_in
actrl [d_clk d_pd d_dh d_dl] [d_rst d_hold d_step2 d_pre  d_c17 d_c16 d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] ctrl
aout [d_rst d_hold d_step2 d_pre] [rst_drv hold_drv step2_drv pre_drv] dac_out
rrst rst_drv rst_next 1k
rhold hold_drv hold_next 1k
rstep2 step2_drv step2_next 1k
rpre pre_drv pre_next 1k
aread [d_ready d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9 d_c10 d_c11 d_c12 d_c13 d_c14 d_c15 d_c16 d_c17]  [ready c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17] dac_out
.model adc_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1.5n fall_delay=1.5n
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=5f t_rise=300p t_fall=300p
.model ctrl d_cosim simulation="ivlng" sim_args=["./cosim7639"]
.save v(vdd) v(xmod.rst2) v(ready) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
.save v(c12) v(c13) v(c14) v(c15) v(c16) v(c17)
.control
set num_threads=1
tran 20n 114u
let vdd_v = v(vdd)[0]
let in_reset = (v(xmod.rst2) gt vdd_v/2)*(time gt 10.805u)
let t_reset = vecmin(time*in_reset + 1*(1 - in_reset))
let t_read = t_reset + 98.6u
let code = 0
let bit = 0
while bit < 18
meas tran level find v(c$&bit) at=$&t_read
if bit = 17
let code = code - 131072*(level gt vdd_v/2)
else
let code = code + 2^bit*(level gt vdd_v/2)
end
let bit = bit + 1
end
meas tran ready_level find v(ready) at=$&t_read
let ideal = 64512*0.3/1.8
let error_codes = code - ideal
echo "code = $&code"
echo "error_codes = $&error_codes"
.endc
.param vdd=1.9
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
