ota2 open-loop gain, loop margins and swing under integrator and hold loads

* supplies and bias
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

* loads per output, kit mim
.subckt integrator_phase2 out vss
* ci2 0.3 pF to the summing node, cs2 0.4 pF and the input pair below it; quantizer and cmfb caps on the output
xci out sum sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcs sum vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcp sum vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcq out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rsum sum vss 1t
.ends
.subckt integrator_phase1 out vss
* summing node floats on ci2
xci out sum sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcp sum vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcq out vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcm out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
rsum sum vss 1t
.ends
.subckt integrator_hold out vss
* summing node floats on ci2 while the first integrator samples the output on 6 pF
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

* phase 2 amplifier
* outputs return to the opposite inputs through 1 Gohm, so the dc point is closed and the ac loop open
* the level shifts set the input common mode to vcmi and, unbalanced, force the outputs apart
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

* phase 1 amplifier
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

* step-2 hold amplifier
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

* switched-capacitor cmfb running, phase 2 load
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

* phases through 50 ohm, 5 ns edges; preset released at the start of the third clock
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
* in phase 1 the summing node floats on ci2 against about 0.15 pF of input pair
let beta1 = 0.67
* cmfb coupling in phase 2, both fixed and both switched caps, against the sink gate load measured below
let ccmfb = 0.22e-12

* operating point, supply current, needed cmc
op
let idd = -i(vdda)*1e6
let outcm = (v(outpa)+v(outna))/2
let cmcop = v(cmca)
set cmcop = "$&cmcop"
set outcm = "$&outcm"
echo "idd_ua = $&idd"
echo "out_cm_v = $&outcm"
* the dc loop is unity, so the input difference it settles at is the offset with its sign reversed
let offset = -(v(inpa)-v(inna))*1000
echo "offset_mv = $&offset"

* differential loop, phase 2 and phase 1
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

* common-mode loop through cmc, with the cmfb caps against the sink gates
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

* gain with the outputs 0.35 V either side of their common mode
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

* output common mode with the cmfb running, three and eight clocks after the preset
* the 1 F ac couplings stall the transient's step control, so they shrink first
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
.end
