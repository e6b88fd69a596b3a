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
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.9
.param vrefp=1.35
.param vrefn=0.45
.param ibias=5e-06
.include cells.spice
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
iref vddb ibias 5u
rref ibias 0 10meg
cref ibias 0 1p
vpd pdin 0 0
rpd pdin pd 50
vpdb pdbin 0 {vdd}
rpdb pdbin pdb 50
xbias vddb 0 ibias pd pdb vbn vbnc vbp vbpc bias
.subckt integrator_phase2 out vss
xci out sum sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcs sum vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcp sum vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcq out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rsum sum vss 1t
.ends
.subckt integrator_phase1 out vss
xci out sum sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcp sum vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcq out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rsum sum vss 1t
.ends
.subckt integrator_hold out vss
xci out sum sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcp sum vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcq out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs1 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs3 out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs4 out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=28
rsum sum vss 1t
.ends
xa vdda 0 inpa inna outpa outna cmca vbn vbnc vbp vbpc ota2
xla outpa 0 integrator_phase2
xlb outna 0 integrator_phase2
vshpa shpa outna 0.075
vshna shna outpa 0.075
rfpa shpa inpa 1g
rfna shna inna 1g
cacpa inpa acpa 1
cacna inna acna 1
vacpa acpa 0 dc 0 ac 0.5
vacna acna 0 dc 0 ac -0.5
rsenpa outpa cmsa 1g
rsenna outna cmsa 1g
vshca cmsa cmfa 0.2625
rcma cmfa cmca 1g
ccma cmca cmaca 1
vcmac cmaca 0 dc 0 ac 0
xb vddc 0 inpb innb outpb outnb cmcb vbn vbnc vbp vbpc ota2
xlc outpb 0 integrator_phase1
xld outnb 0 integrator_phase1
vshpb shpb outnb 0.075
vshnb shnb outpb 0.075
rfpb shpb inpb 1g
rfnb shnb innb 1g
cacpb inpb acpb 1
cacnb innb acnb 1
vacpb acpb 0 dc 0 ac 0.5
vacnb acnb 0 dc 0 ac -0.5
rsenpb outpb cmsb 1g
rsennb outnb cmsb 1g
vshcb cmsb cmfb 0.2625
rcmb cmfb cmcb 1g
ccmb cmcb cmacb 1
vcmbc cmacb 0 dc 0 ac 0
vddh vddh 0 {vdd}
xh vddh 0 inph innh outph outnh cmch vbn vbnc vbp vbpc ota2
xle outph 0 integrator_hold
xlf outnh 0 integrator_hold
vshph shph outnh 0.075
vshnh shnh outph 0.075
rfph shph inph 1g
rfnh shnh innh 1g
cacph inph acph 1
cacnh innh acnh 1
vacph acph 0 dc 0 ac 0.5
vacnh acnh 0 dc 0 ac -0.5
rsenph outph cmsh 1g
rsennh outnh cmsh 1g
vshch cmsh cmfh 0.2625
rcmh cmfh cmch 1g
ccmh cmch cmach 1
vcmhc cmach 0 dc 0 ac 0
vddt vddt 0 {vdd}
xt vddt 0 inpt innt outpt outnt cmct vbn vbnc vbp vbpc ota2
xlg outpt 0 integrator_phase2
xlh outnt 0 integrator_phase2
vshpt shpt outnt 0.075
vshnt shnt outpt 0.075
rfpt shpt inpt 1g
rfnt shnt innt 1g
cinpt inpt 0 1p
cinnt innt 0 1p
xcm vddt 0 outpt outnt vcm vcmref cmct p1 p1b p2 p2b pre preb cmfb
vvcm vcmsrc 0 0.9
rvcm vcmsrc vcm 100
cvcm vcm 0 10p
vvcmref vcmrefsrc 0 0.6375
rvcmref vcmrefsrc vcmref 100
cvcmref vcmref 0 10p
vp1 p1src 0 pulse(0 {vdd} 15n 5n 5n 465n 1u)
vp1b p1bsrc 0 pulse({vdd} 0 15n 5n 5n 465n 1u)
vp2 p2src 0 pulse(0 {vdd} 515n 5n 5n 465n 1u)
vp2b p2bsrc 0 pulse({vdd} 0 515n 5n 5n 465n 1u)
vpre presrc 0 pwl(0 {vdd} 1.995u {vdd} 2u 0)
vpreb prebsrc 0 pwl(0 0 1.995u 0 2u {vdd})
rp1 p1src p1 50
rp1b p1bsrc p1b 50
rp2 p2src p2 50
rp2b p2bsrc p2b 50
rpre presrc pre 50
rpreb prebsrc preb 50
.control
set num_threads=1
let beta2 = 0.35
let beta1 = 0.67
let ccmfb = 0.22e-12
op
let idd = -i(vdda)*1e6
let outcm = (v(outpa)+v(outna))/2
let cmcop = v(cmca)
set cmcop = "$&cmcop"
set outcm = "$&outcm"
echo "idd_ua = $&idd"
echo "out_cm_v = $&outcm"
let offset = -(v(inpa)-v(inna))*1000
echo "offset_mv = $&offset"
ac dec 20 100 1g
let a2 = (v(outpa)-v(outna))/(v(inpa)-v(inna))
let a1 = (v(outpb)-v(outnb))/(v(inpb)-v(innb))
let a0 = db(a2[0])
set a0 = "$&a0"
let t2 = beta2*a2
let t1 = beta1*a1
let ah = (v(outph)-v(outnh))/(v(inph)-v(innh))
let th = ah
let thm = abs(th)
meas ac ugfh when thm=1 fall=1
let phh = 180*cph(th)/pi
meas ac phuh find phh at=ugfh
let pmh = 180 + phuh
let ugfhm = ugfh/1e6
let t2m = abs(t2)
let t1m = abs(t1)
meas ac ugf2 when t2m=1 fall=1
meas ac ugf1 when t1m=1 fall=1
let ph2 = 180*cph(t2)/pi
let ph1 = 180*cph(t1)/pi
meas ac phu2 find ph2 at=ugf2
meas ac phu1 find ph1 at=ugf1
let pm2 = 180 + phu2
let pm1 = 180 + phu1
let ugf = ugf2/1e6
let ugfp1 = ugf1/1e6
echo "a0_db = $&a0"
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm2"
echo "ugf_phase1_mhz = $&ugfp1"
echo "pm_phase1_deg = $&pm1"
echo "ugf_hold_mhz = $&ugfhm"
echo "pm_hold_deg = $&pmh"
alter vacpa ac = 0
alter vacna ac = 0
alter vacpb ac = 0
alter vacnb ac = 0
alter vcmac ac = 1
alter vcmbc ac = 1
alter vacph ac = 0
alter vacnh ac = 0
alter vcmhc ac = 1
ac dec 20 100 1g
let gcm2 = -(v(outpa)+v(outna))/2/v(cmca)
let gcm1 = -(v(outpb)+v(outnb))/2/v(cmcb)
let gcmh = -(v(outph)+v(outnh))/2/v(cmch)
let cgate = -imag(i(vcmac))/(2*pi*frequency)
meas ac cg find cgate at=1e6
let kcm = ccmfb/(ccmfb + cg)
let tc2 = kcm*gcm2
let tc1 = kcm*gcm1
let tch = kcm*gcmh
let tchm = abs(tch)
meas ac ugfch when tchm=1 fall=1
let phch = 180*cph(tch)/pi
meas ac phuch find phch at=ugfch
let cmpmh = 180 + phuch
let tc2m = abs(tc2)
let tc1m = abs(tc1)
meas ac ugfc2 when tc2m=1 fall=1
meas ac ugfc1 when tc1m=1 fall=1
let phc2 = 180*cph(tc2)/pi
let phc1 = 180*cph(tc1)/pi
meas ac phuc2 find phc2 at=ugfc2
meas ac phuc1 find phc1 at=ugfc1
let cmpm2 = 180 + phuc2
let cmpm1 = 180 + phuc1
let cmpm = min(cmpm1, cmpm2)
let cmpm = min(cmpm, cmpmh)
let gcmdc = abs(gcm2[0])
let cmcneed = $cmcop + ($outcm - 0.9)/gcmdc
let cgf = cg*1e15
echo "cmc_gate_ff = $&cgf"
echo "cm_pm_deg = $&cmpm"
echo "cmc_needed_v = $&cmcneed"
alter vcmac ac = 0
alter vcmbc ac = 0
alter vcmhc ac = 0
alter vacpa ac = 0.5
alter vacna ac = -0.5
alter vshpa dc = 0.425
alter vshna dc = -0.275
op
let vodhi = v(outpa)-v(outna)
echo "vod_high_v = $&vodhi"
ac lin 1 100 100
let ahi = db((v(outpa)-v(outna))/(v(inpa)-v(inna)))
set ahi = "$&ahi"
alter vshpa dc = -0.275
alter vshna dc = 0.425
op
let vodlo = v(outpa)-v(outna)
echo "vod_low_v = $&vodlo"
ac lin 1 100 100
let alo = db((v(outpa)-v(outna))/(v(inpa)-v(inna)))
let a0s = min($ahi, alo)
echo "a0_swing_db = $&a0s"
alter cacpa = 1p
alter cacna = 1p
alter ccma = 1p
alter cacpb = 1p
alter cacnb = 1p
alter ccmb = 1p
alter cacph = 1p
alter cacnh = 1p
alter ccmh = 1p
tran 2n 10u
let cmt = (v(outpt)+v(outnt))/2
meas tran cm3 avg cmt from=4.9u to=4.98u
meas tran cm8 avg cmt from=9.9u to=9.98u
meas tran cmcend avg v(cmct) from=9.9u to=9.98u
let cmerr3 = (cm3 - 0.9)*1000
let cmerr = (cm8 - 0.9)*1000
echo "cm_error_3clk_mv = $&cmerr3"
echo "cm_error_mv = $&cmerr"
echo "cmc_sc_v = $&cmcend"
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
