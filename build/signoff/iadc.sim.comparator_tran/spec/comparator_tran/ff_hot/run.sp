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
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source refp 100
rrefn refn_source refn 100
crefp refp 0 100n
crefn refn 0 100n
xladder refp refn 0 vcm vcmi vcmref thp_tap thn_tap ladder
xrthp thp_tap thp 0 sky130_fd_pr__res_high_po w=0.5 l=150
xrthn thn_tap thn 0 sky130_fd_pr__res_high_po w=0.5 l=150
xcthp thp 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcthn thn 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
vck ck_source 0 pulse(0 {vdd} 0.2u 5n 5n 0.5u 1u)
rck ck_source ck 50
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source sump 2k
rinn inn_source sumn 2k
xcsp sump 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcsn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcomparator vddc 0 sump sumn thp thn ck q qb comparator
xbp dhb qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn dhb qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpq dh q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnq dh q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcldb dhb 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcld dh 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.control
set num_threads=1
save ck q qb sump sumn thp thn vddc vddc#branch
op
let th = v(thp) - v(thn)
let cm = 0.5*(v(thp) + v(thn))
let half = 0.5*v(vddc)
let th_mv = 1000*th
echo "threshold_mv = $&th_mv"
set th = "$&th"
set cm = "$&cm"
set half = "$&half"
set supply = "$&v(vddc)"
let vsp = $cm + 0.5*($th - 5m)
let vep = $cm + 0.5*($th + 5m)
let vsn = $cm - 0.5*($th - 5m)
let ven = $cm - 0.5*($th + 5m)
alter @vinp[pwl] = [ 0 $&vsp 50u $&vep ]
alter @vinn[pwl] = [ 0 $&vsn 50u $&ven ]
tran 0.1n 50u
meas tran tq when v(q)=$half rise=1 td=0.9u
let tstrobe = 0.2e-6 + floor((tq - 0.2e-6)*1e6)*1e-6
set tstrobe = "$&tstrobe"
meas tran vdp find v(sump) at=$tstrobe
meas tran vdn find v(sumn) at=$tstrobe
let vdecision = vdp - vdn - 0.1m
let threshold_error_mv = 1000*(vdecision - $th)
echo "threshold_error_mv = $&threshold_error_mv"
set trip = "$&vdecision"
foreach od 1m 10m
let vhp = $cm + 0.5*($trip + $od)
let vlp = $cm + 0.5*($trip - $od)
let vhn = $cm - 0.5*($trip + $od)
let vln = $cm - 0.5*($trip - $od)
alter @vinp[pulse] = [ $&vlp $&vhp 0.9u 5n 5n 0.995u 2u ]
alter @vinn[pulse] = [ $&vln $&vhn 0.9u 5n 5n 0.995u 2u ]
tran 0.1n 5u
meas tran d_rise trig v(ck) val=$half rise=1 td=3.1u targ v(q) val=$half rise=1 td=3.1u
meas tran d_fall trig v(ck) val=$half rise=1 td=4.1u targ v(q) val=$half fall=1 td=4.1u
meas tran charge integ vddc#branch from=3.1u to=4.1u
let delay_ns = 1e9*0.5*(d_rise + d_fall + abs(d_rise - d_fall))
let energy_fj = -1e15*charge*$supply
if $od = 1m
echo "delay_1mv_ns = $&delay_ns"
else
echo "delay_10mv_ns = $&delay_ns"
echo "energy_fj = $&energy_fj"
meas tran ihold avg vddc#branch from=3.4u to=3.65u
meas tran iprecharge avg vddc#branch from=3.8u to=4.15u
let hold_na = -1e9*ihold
let precharge_na = -1e9*iprecharge
echo "idle_decided_na = $&hold_na"
echo "idle_precharge_na = $&precharge_na"
end
end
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
