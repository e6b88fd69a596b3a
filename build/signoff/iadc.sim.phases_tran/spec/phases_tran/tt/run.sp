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
vclk clks 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2.350u {vdd} 2.355u 0 12.400u 0 12.405u {vdd} 18.800u {vdd} 18.805u 0)
rpd pds pd 50
vrst rsts 0 pwl(0 0 4.105u 0 4.110u {vdd} 5.105u {vdd} 5.110u 0 10.105u 0 10.110u {vdd} 11.105u {vdd} 11.110u 0  20.105u 0 20.110u {vdd} 21.105u {vdd} 21.110u 0)
rrst rsts rst_next 50
vhold holds 0 pwl(0 0 7.105u 0 7.110u {vdd} 10.105u {vdd} 10.110u 0)
rhold holds hold_next 50
vstep2 step2s 0 pwl(0 0 8.105u 0 8.110u {vdd} 10.105u {vdd} 10.110u 0)
rstep2 step2s step2_next 50
vpre pres 0 pwl(0 {vdd} 4.105u {vdd} 4.110u 0 12.105u 0 12.110u {vdd} 20.105u {vdd} 20.110u 0)
rpre pres pre_next 50
vsup vdd 0 {vdd}
x1 vdd 0 clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab  p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases
xl1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl2 p1b 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl3 p1a 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl4 p1ab 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl5 p2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl6 p2b 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl7 p2a 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl8 p2ab 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl9 p1s1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl10 p1s1b 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl11 p1s2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl12 p1s2b 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl13 p1h 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl14 p1hb 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl15 p1ah 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl16 p1ahb 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl17 p2h 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl18 p2hb 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl19 rst1 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl20 rst1b 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl21 rst2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl22 rst2b 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl23 pre 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl24 preb 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl25 pdo 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl26 pdob 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xl27 stb 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.control
set num_threads=1
tran 0.05n 23.1u 0 0.5n
let vd = v(vdd)[0]
let vh = vd/2
let vl = 0.1*vd
let vu = 0.9*vd
let f1 = v(p1)
let f1 = f1 + (v(p1a) - f1)*(v(p1a) gt f1)
let f1 = f1 + (v(p1s1) - f1)*(v(p1s1) gt f1)
let f1 = f1 + (v(p1s2) - f1)*(v(p1s2) gt f1)
let f1 = f1 + (v(p1h) - f1)*(v(p1h) gt f1)
let f1 = f1 + (v(p1ah) - f1)*(v(p1ah) gt f1)
let f2 = v(p2)
let f2 = f2 + (v(p2a) - f2)*(v(p2a) gt f2)
let f2 = f2 + (v(p2h) - f2)*(v(p2h) gt f2)
let gap = 1
let early = 1
let late = 0
let clocks = 0
let k = 4
while k < 23
if (k < 12) | (k > 19)
let te = 100n + k*1u
let tm = te + 500n
let tn = te + 1u
meas tran f2fall when f2=vh fall=1 from=$&te to=$&tm
meas tran f1rise when f1=vh rise=1 from=$&te to=$&tm
meas tran f1fall when f1=vh fall=1 from=$&tm to=$&tn
meas tran f2rise when f2=vh rise=1 from=$&tm to=$&tn
meas tran p1afall when v(p1a)=vh fall=1 from=$&tm to=$&tn
meas tran p1fall when v(p1)=vh fall=1 from=$&tm to=$&tn
meas tran p2afall when v(p2a)=vh fall=1 from=$&te to=$&tm
meas tran p2fall when v(p2)=vh fall=1 from=$&te to=$&tm
let g = f1rise - f2fall
if g < gap
let gap = g
end
let g = f2rise - f1fall
if g < gap
let gap = g
end
let e = p1fall - p1afall
if e < early
let early = e
end
if e > late
let late = e
end
let e = p2fall - p2afall
if e < early
let early = e
end
if e > late
let late = e
end
let clocks = clocks + 1
end
let k = k + 1
end
let gap_ns = gap*1e9
let early_ns = early*1e9
let early_max_ns = late*1e9
let quiet = (f1 lt vl) & (f2 lt vl) & (v(clk) gt vh)
let awake = v(pd) lt vl
let bad = 0*f1
let modes = 0
foreach node rst1 rst1b rst2 rst2b pre preb
let moving = (v($node) gt vl) & (v($node) lt vu)
let bad = bad + moving*awake*(1 - quiet)
end
let mode_edge_ok = 1 - (vecmax(bad) gt 0)
meas tran m5f2 when f2=vh fall=1 from=5.1u to=5.6u
meas tran m5f1 when f1=vh rise=1 from=5.1u to=5.6u
meas tran m5rst2 when v(rst2)=vh rise=1 from=5.1u to=5.6u
meas tran m5pre when v(pre)=vh fall=1 from=5.1u to=5.6u
meas tran m6f2 when f2=vh fall=1 from=6.1u to=6.6u
meas tran m6f1 when f1=vh rise=1 from=6.1u to=6.6u
meas tran m6rst2 when v(rst2)=vh fall=1 from=6.1u to=6.6u
meas tran m8f2 when f2=vh fall=1 from=8.1u to=8.6u
meas tran m8f1 when f1=vh rise=1 from=8.1u to=8.6u
meas tran m8rst1 when v(rst1)=vh rise=1 from=8.1u to=8.6u
meas tran m9f2 when f2=vh fall=1 from=9.1u to=9.6u
meas tran m9f1 when f1=vh rise=1 from=9.1u to=9.6u
meas tran m9rst1 when v(rst1)=vh fall=1 from=9.1u to=9.6u
let after = 1
let before = 1
if m5rst2 - m5f2 < after
let after = m5rst2 - m5f2
end
if m5f1 - m5rst2 < before
let before = m5f1 - m5rst2
end
if m5pre - m5f2 < after
let after = m5pre - m5f2
end
if m5f1 - m5pre < before
let before = m5f1 - m5pre
end
if m6rst2 - m6f2 < after
let after = m6rst2 - m6f2
end
if m6f1 - m6rst2 < before
let before = m6f1 - m6rst2
end
if m8rst1 - m8f2 < after
let after = m8rst1 - m8f2
end
if m8f1 - m8rst1 < before
let before = m8f1 - m8rst1
end
if m9rst1 - m9f2 < after
let after = m9rst1 - m9f2
end
if m9f1 - m9rst1 < before
let before = m9f1 - m9rst1
end
let mode_after_p2_ns = after*1e9
let mode_before_p1_ns = before*1e9
meas tran rst1_hold avg v(rst1) from=8.3u to=8.4u
meas tran rst1_step2 avg v(rst1) from=9.3u to=9.4u
meas tran rst2_reset avg v(rst2) from=5.3u to=5.4u
meas tran p1s2_step2 max v(p1s2) from=9.1u to=9.6u
meas tran p1h_hold max v(p1h) from=9.1u to=9.6u
meas tran pre_warm avg v(pre) from=20.3u to=20.4u
meas tran pre_conv avg v(pre) from=6.3u to=6.4u
let mode_seen = (rst1_hold gt vu) & (rst1_step2 lt vl) & (rst2_reset gt vu) & (p1s2_step2 gt vu) & (p1h_hold lt vl) & (pre_warm gt vu) & (pre_conv lt vl)
meas tran pd_phase max f1 from=13.1u to=18.1u
meas tran pd_phase2 max f2 from=13.1u to=18.1u
meas tran pd_stb max v(stb) from=13.1u to=18.1u
meas tran pd_rst1 max v(rst1) from=13.1u to=18.1u
meas tran pd_rst2 max v(rst2) from=13.1u to=18.1u
meas tran pd_pre min v(pre) from=13.1u to=18.1u
let pd_state_ok = (pd_phase lt vl) & (pd_phase2 lt vl) & (pd_stb lt vl) & (pd_rst1 lt vl) & (pd_rst2 lt vl) & (pd_pre gt vu)
meas tran wake1_early max f1 from=2.36u to=3.1u
meas tran wake2_early max f2 from=2.36u to=3.5u
meas tran wake1_width trig v(p1) val=vh rise=1 from=3.1u targ v(p1) val=vh fall=1 from=3.1u
meas tran wake3_early max f1 from=18.81u to=19.1u
meas tran wake4_early max f2 from=18.81u to=19.5u
meas tran wake2_width trig v(p1) val=vh rise=1 from=19.1u targ v(p1) val=vh fall=1 from=19.1u
let release_ok = (wake1_early lt vl) & (wake2_early lt vl) & (wake3_early lt vl) & (wake4_early lt vl) & (wake1_width gt 470n) & (wake2_width gt 470n)
meas tran p1_rise_t trig v(p1) val=vl rise=1 from=6.1u targ v(p1) val=vu rise=1 from=6.1u
meas tran p2_fall_t trig v(p2) val=vu fall=1 from=7.1u targ v(p2) val=vl fall=1 from=7.1u
let edge_ns = p1_rise_t*1e9
if p2_fall_t > p1_rise_t
let edge_ns = p2_fall_t*1e9
end
meas tran capture_t trig v(clk) val=vh rise=1 from=6.05u targ v(x1.cka) val=vh rise=1 from=6.05u
let capture_ns = capture_t*1e9
meas tran iact avg i(vsup) from=5.1u to=12.1u
meas tran ipd avg i(vsup) from=14.1u to=18.1u
let idd_active_ua = -iact*1e6
let idd_pd_ua = -ipd*1e6
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "mode_edge_ok = $&mode_edge_ok"
echo "mode_after_p2_ns = $&mode_after_p2_ns"
echo "mode_before_p1_ns = $&mode_before_p1_ns"
echo "mode_seen = $&mode_seen"
echo "pd_state_ok = $&pd_state_ok"
echo "release_ok = $&release_ok"
echo "edge_ns = $&edge_ns"
echo "capture_ns = $&capture_ns"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_ua = $&idd_pd_ua"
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
