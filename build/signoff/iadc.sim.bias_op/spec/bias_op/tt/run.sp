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
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.param vrefp=1.35
.param vrefn=0.45
.param ibias=5e-06
.include cells.spice
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vgnd gndb 0 0
iref vddr ibias 5u
rref ibias 0 10meg
cref ibias 0 1p
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vpdb pdbsrc 0 pwl(0 0 2u 0 2.005u {vdd})
rpd pdsrc pd 50
rpdb pdbsrc pdb 50
xbias vddb gndb ibias pd pdb vbn vbnc vbp vbpc bias
vcmi vcmisrc 0 0.975
rcmi vcmisrc vcmi 1k
vcmc cmcsrc 0 0.6375
rcmc cmcsrc cmc 1k
vout outsrc 0 0.9
xa vddl 0 vcmi vcmi oap oan cmc vbn vbnc vbp vbpc ota1
xb vddl 0 vcmi vcmi obp obn cmc vbn vbnc vbp vbpc ota2
roap oap outsrc 100k
roan oan outsrc 100k
robp obp outsrc 100k
robn obn outsrc 100k
.control
set num_threads=1
tran 2n 6u
meas tran ipd avg i(vgnd) from=1.5u to=1.95u
meas tran iact avg i(vgnd) from=5.5u to=5.95u
meas tran ivddpd avg i(vddb) from=1.5u to=1.95u
meas tran irefpd avg i(vddr) from=1.5u to=1.95u
meas tran vpinpd avg v(ibias) from=1.5u to=1.95u
let idd_pd = ipd*1e6
let idd_active = iact*1e6
let ivdd_pd = -ivddpd*1e6
let iref_pd = -irefpd*1e6
echo "idd_active_ua = $&idd_active"
echo "idd_pd_ua = $&idd_pd"
echo "idd_pd_vdd_pin_ua = $&ivdd_pd"
echo "iref_pd_ua = $&iref_pd"
echo "ibias_pin_pd_v = $&vpinpd"
meas tran vbnpd find v(vbn) at=1.9u
meas tran vbncpd find v(vbnc) at=1.9u
meas tran vbppd find v(vbp) at=1.9u
meas tran vbpcpd find v(vbpc) at=1.9u
echo "vbn_pd_v = $&vbnpd"
echo "vbnc_pd_v = $&vbncpd"
echo "vbp_pd_v = $&vbppd"
echo "vbpc_pd_v = $&vbpcpd"
meas tran vbnf find v(vbn) at=5.95u
meas tran vbncf find v(vbnc) at=5.95u
meas tran vbpf find v(vbp) at=5.95u
meas tran vbpcf find v(vbpc) at=5.95u
echo "vbn_v = $&vbnf"
echo "vbnc_v = $&vbncf"
echo "vbp_v = $&vbpf"
echo "vbpc_v = $&vbpcf"
let en = abs(v(vbn) - vbnf)
let enc = abs(v(vbnc) - vbncf)
let ep = abs(v(vbp) - vbpf)
let epc = abs(v(vbpc) - vbpcf)
meas tran tn when en=1e-3 cross=last
meas tran tnc when enc=1e-3 cross=last
meas tran tp when ep=1e-3 cross=last
meas tran tpc when epc=1e-3 cross=last
let tlast = max(max(tn, tnc), max(tp, tpc))
let settle = (tlast - 2u)*1e6
echo "settle_us = $&settle"
meas tran imid avg i(vgnd) from=2.2u to=2.4u
let iearly = imid*1e6
echo "idd_early_ua = $&iearly"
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
