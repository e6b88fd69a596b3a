second-integrator loop gain by Tian's method, differential and common mode, in phi1, phi2 and the step-2 hold
.include spice/integ1.spice
.include spice/integ2.spice

.param p1v=0 p2v=0 p1hv=0 p2hv=0 p1s1v=0 p1s2v=0 dmv=0 dmi=0 cmv=0 cmi=0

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

* phase lines held static for the small-signal runs
vp1 p1 0 {p1v*vdd}
vp1b p1b 0 {vdd - p1v*vdd}
vp2 p2 0 {p2v*vdd}
vp2b p2b 0 {vdd - p2v*vdd}
vp1h p1h 0 {p1hv*vdd}
vp1hb p1hb 0 {vdd - p1hv*vdd}
vp2h p2h 0 {p2hv*vdd}
vp2hb p2hb 0 {vdd - p2hv*vdd}
vp1s1 p1s1 0 {p1s1v*vdd}
vp1s1b p1s1b 0 {vdd - p1s1v*vdd}
vp1s2 p1s2 0 {p1s2v*vdd}
vp1s2b p1s2b 0 {vdd - p1s2v*vdd}
vlow low 0 0
vhigh high 0 {vdd}

* common-mode reference servo, open above a millihertz, so that the operating point has the output
* common mode at vcm although the switched-capacitor feedback holds no charge in an operating point
bservo servo 0 v = 0.6375 + 30*((v(w2p) + v(w2n))/2 - v(vcm))
rservo servo vcmref 1k
cservo vcmref 0 1

* Tian probes between the amplifier outputs and the nets that sense them
vtp w2p outp dc 0 ac {dmv/2 + cmv}
vtn w2n outn dc 0 ac {-dmv/2 + cmv}
itp 0 w2p dc 0 ac {dmi/2 + cmi}
itn 0 w2n dc 0 ac {-dmi/2 + cmi}

xint2 vdd 0 w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc
+ p1 p1b p1 p1b p2 p2b p1h p1hb p2h p2hb low high low high outp outn w2p w2n integ2

* driver and loads: first integrator, which samples w2' on 6 pF a side in step 2, and the quantizer
xint1 vdd 0 inp inn w2p w2n refp refn vcm vcmi vcmref low low vbn vbnc vbp vbpc
+ p1 p1b p1 p1b p2 p2b p2 p2b p1s1 p1s1b p1s2 p1s2b low high low high w1p w1n w1p w1n integ1
xquant vdd 0 inp inn w1p w1n w2p w2n vcm vcm vcm p1s1 p1s1b p1s2 p1s2b p2 p2b low dh dl quantizer

.control
set num_threads=1
let pm_worst = 1000
let cm_pm_worst = 1000
let phase = 1
while phase < 4
  let in_phi1 = (phase eq 1) + (phase eq 3)
  let in_phi2 = phase eq 2
  let in_step1 = phase lt 3
  let in_hold = phase eq 3
  let sampling = in_phi1*in_step1
  let integrating = in_phi2*in_step1
  alterparam p1v=$&in_phi1
  alterparam p2v=$&in_phi2
  alterparam p1hv=$&sampling
  alterparam p2hv=$&integrating
  alterparam p1s1v=$&sampling
  alterparam p1s2v=$&in_hold
  let mode = 0
  while mode < 2

    * voltage injection
    let dm = 1 - mode
    let cm = mode
    alterparam dmv=$&dm
    alterparam cmv=$&cm
    alterparam dmi=0
    alterparam cmi=0
    reset
    ac dec 20 10 2g
    if mode = 0
      let tv = -(v(outp) - v(outn))/(v(w2p) - v(w2n))
    else
      let tv = -(v(outp) + v(outn))/(v(w2p) + v(w2n))
    end
    set voltage_plot = $curplot

    * current injection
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

    * middlebrook's combination of the two injections
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac crossing when loop_db=0 fall=1
    meas ac phase_at_crossing find loop_deg at=crossing
    let margin = 180 + phase_at_crossing
    let dc_db = loop_db[0]
    let crossing_mhz = crossing/1e6
    if mode = 0
      echo "state $&phase differential: $&dc_db dB at 10 Hz, crossing $&crossing_mhz MHz, margin $&margin deg"
      if margin < pm_worst
        let pm_worst = margin
      end
    else
      echo "state $&phase common mode: $&dc_db dB at 10 Hz, crossing $&crossing_mhz MHz, margin $&margin deg"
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
.end
