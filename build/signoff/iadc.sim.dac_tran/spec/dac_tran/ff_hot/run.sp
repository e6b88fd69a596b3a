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
.param delay=10n
vdd vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source refp 100
rrefn refn_source refn 100
crefp refp 0 100n
crefn refn 0 100n
xladder refp refn 0 vcm vcmi vcmref thp thn ladder
vmeterp refp refp_dac 0
vmetern refn refn_dac 0
vplatep platep 0 0.975
vplaten platen 0 0.975
vw2p w2p_source 0 1.05
vw2n w2n_source 0 0.75
rw2p w2p_source w2p 300
rw2n w2n_source w2n 300
cw2p w2p 0 1p
cw2n w2n 0 1p
vp1 p1_source 0 pulse(0 {vdd} 10n 5n 5n 470n 1u)
vp1b p1b_source 0 pulse({vdd} 0 10n 5n 5n 470n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n 5n 5n 470n 1u)
vp2b p2b_source 0 pulse({vdd} 0 500n 5n 5n 470n 1u)
bp1s1 p1s1_source 0 v = time < 11.7u ? v(p1_source) : 0
bp1s2 p1s2_source 0 v = time > 11.7u ? v(p1_source) : 0
bp1s1b p1s1b_source 0 v = {vdd} - v(p1s1_source)
bp1s2b p1s2b_source 0 v = {vdd} - v(p1s2_source)
rp1 p1_source p1 50
rp1b p1b_source p1b 50
rp2 p2_source p2 50
rp2b p2b_source p2b 50
rp1s1 p1s1_source p1s1 50
rp1s1b p1s1b_source p1s1b 50
rp1s2 p1s2_source p1s2 50
rp1s2b p1s2b_source p1s2b 50
vdh dh_source 0 pwl(0 0 {1u + 0.5u + delay} 0 {1u + 0.505u + delay} {vdd} {3u + 0.5u + delay} {vdd} {3u + 0.505u + delay} 0 {7u + 0.5u + delay} 0 {7u + 0.505u + delay} {vdd} {8u + 0.5u + delay} {vdd} {8u + 0.505u + delay} 0 {10u + 0.5u + delay} 0 {10u + 0.505u + delay} {vdd} {11u + 0.5u + delay} {vdd} {11u + 0.505u + delay} 0 {12u + 0.5u + delay} 0 {12u + 0.505u + delay} {vdd} {13u + 0.5u + delay} {vdd} {13u + 0.505u + delay} 0)
vdl dl_source 0 pwl(0 0 {5u + 0.5u + delay} 0 {5u + 0.505u + delay} {vdd} {7u + 0.5u + delay} {vdd} {7u + 0.505u + delay} 0 {8u + 0.5u + delay} 0 {8u + 0.505u + delay} {vdd} {9u + 0.5u + delay} {vdd} {9u + 0.505u + delay} 0 {13u + 0.5u + delay} 0 {13u + 0.505u + delay} {vdd})
rdh dh_source dh 50
rdl dl_source dl 50
xdac vdd 0 refp_dac refn_dac vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b platep platen dac
.control
set num_threads=1
save platep platen vplatep#branch vplaten#branch vmeterp#branch
tran 0.5n 14u
let qrefp = vector(14)
let k = 1
while k lt 14
let t1 = k*1e-6 + 0.49e-6
let t2 = k*1e-6 + 0.99e-6
let t3 = k*1e-6 + 1.49e-6
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
meas tran qp integ vplatep#branch from=$t1 to=$t2
meas tran qn integ vplaten#branch from=$t1 to=$t2
if k lt 13
meas tran qr integ vmeterp#branch from=$t1 to=$t3
let qrefp[k] = qr
end
if k eq 2
let qp_dp1 = 1e12*qp
let qn_dp1 = 1e12*qn
end
if k eq 4
let qp_d0 = 1e12*qp
let qn_d0 = 1e12*qn
end
if k eq 6
let qp_dm1 = 1e12*qp
let qn_dm1 = 1e12*qn
end
if k eq 12
let qp_s2_dp1 = 1e12*qp
let qn_s2_dp1 = 1e12*qn
end
if k eq 13
let qp_s2_dm1 = 1e12*qp
let qn_s2_dm1 = 1e12*qn
end
let k = k + 1
end
let qrefp_dp1 = 1e12*qrefp[2]
let qrefp_d0 = 1e12*qrefp[4]
let qrefp_dm1 = 1e12*qrefp[6]
let steady = vector(3)
let steady[0] = qrefp_dp1
let steady[1] = qrefp_d0
let steady[2] = qrefp_dm1
let qrefp_steady_spread = vecmax(steady) - vecmin(steady)
let late = qrefp[2,11]
let qrefp_spread_late = 1e12*(vecmax(late) - vecmin(late))
echo "q_platep_dp1_pc = $&qp_dp1"
echo "q_platep_d0_pc = $&qp_d0"
echo "q_platep_dm1_pc = $&qp_dm1"
echo "q_platen_dp1_pc = $&qn_dp1"
echo "q_platen_d0_pc = $&qn_d0"
echo "q_platen_dm1_pc = $&qn_dm1"
echo "q_platep_step2_dp1_pc = $&qp_s2_dp1"
echo "q_platep_step2_dm1_pc = $&qp_s2_dm1"
echo "q_refp_dp1_pc = $&qrefp_dp1"
echo "q_refp_d0_pc = $&qrefp_d0"
echo "q_refp_dm1_pc = $&qrefp_dm1"
echo "q_refp_steady_spread_pc = $&qrefp_steady_spread"
echo "q_refp_spread_late_pc = $&qrefp_spread_late"
alterparam delay = -10n
reset
tran 0.5n 14u
let qrefp = vector(14)
let k = 2
while k lt 12
let t1 = k*1e-6 + 0.49e-6
let t3 = k*1e-6 + 1.49e-6
set t1 = "$&t1"
set t3 = "$&t3"
meas tran qr integ vmeterp#branch from=$t1 to=$t3
let qrefp[k] = qr
let k = k + 1
end
let early = qrefp[2,11]
let qrefp_spread_early = 1e12*(vecmax(early) - vecmin(early))
echo "q_refp_spread_early_pc = $&qrefp_spread_early"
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
