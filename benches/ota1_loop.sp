first-integrator loop gain by Tian's method, differential and common mode, in phi1 and phi2
.include spice/integ1.spice
.include spice/integ2.spice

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
xcmref vdd 0 vbp vbpc vbnc vcmref1 vcmref2 cmref

* phase lines held static for the small-signal runs, phi1 first
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp1s1 p1s1 0 {vdd}
vp1s1b p1s1b 0 0
vlow low 0 0
vhigh high 0 {vdd}

* Tian probes between the amplifier outputs and the nets that sense them
vtp w1p outp dc 0 ac 0
vtn w1n outn dc 0 ac 0
itp 0 w1p dc 0 ac 0
itn 0 w1n dc 0 ac 0

xint1 vdd 0 inp inn w2p w2n refp refn vcm vcmi vcmref1 low low vbn vbnc vbp vbpc
+ p1 p1b p1 p1b p2 p2b p2 p2b p1s1 p1s1b low high low high low high outp outn w1p w1n integ1

* next stages: second integrator sampling in phi1, quantizer in step 1
xint2 vdd 0 w1p w1n vcm vcmi vcmref2 vbn vbnc vbp vbpc
+ p1 p1b p1 p1b p2 p2b p1 p1b p2 p2b low high low high w2p w2n w2p w2n integ2
xquant vdd 0 inp inn w1p w1n w2p w2n vcm vcm vcm p1s1 p1s1b low high p2 p2b low dh dl quantizer

* dc state of the floating nodes, bench only
* The summing nodes and cmc have no dc path in a phase, so each gets one through an inductor that is open
* from a few hertz up. A summing node sits at the opposite output, as the reset leaves it, and cmc where the
* switched cmfb caps stop moving charge (out_cm - cmc = vcm - vcmref). The series sources shift that state.
lsump1 xint1.sump dsump1 1e12
vsump1 dsump1 w1n 0
lsumn1 xint1.sumn dsumn1 1e12
vsumn1 dsumn1 w1p 0
bcmc1 dcmc1 0 v = (v(w1p) + v(w1n))/2 - v(vcm) + v(vcmref1)
vcmc1 dcmc1 ecmc1 0
lcmc1 ecmc1 xint1.cmc 1e12
lsump2 xint2.sump dsump2 1e12
vsump2 dsump2 w2n 0
lsumn2 xint2.sumn dsumn2 1e12
vsumn2 dsumn2 w2p 0
bcmc2 dcmc2 0 v = (v(w2p) + v(w2n))/2 - v(vcm) + v(vcmref2)
vcmc2 dcmc2 ecmc2 0
lcmc2 ecmc2 xint2.cmc 1e12

* replicas for the saturation voltages of the amplifier's device groups
* Each replica has its group's size, gate and source copied from the amplifier's inner nodes and its drain at
* a rail. Its vdsat is the group's, and its name survives extraction, which renumbers the amplifier's own.
esump csump 0 xint1.sump 0 1
esumn csumn 0 xint1.sumn 0 1
etail ctail 0 xint1.xota.tail 0 1
efoldp cfoldp 0 xint1.xota.foldp 0 1
efoldn cfoldn 0 xint1.xota.foldn 0 1
esinkp csinkp 0 xint1.xota.sinkp 0 1
esinkn csinkn 0 xint1.xota.sinkn 0 1
ecmc ccmc 0 xint1.cmc 0 1
evbn cvbn 0 vbn 0 1
evbnc cvbnc 0 vbnc 0 1
evbp cvbp 0 vbp 0 1
evbpc cvbpc 0 vbpc 0 1
vrail rail 0 {vdd}
xrinp rail csump ctail 0 sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrinn rail csumn ctail 0 sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xrtail rail cvbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsrc 0 cvbp rail rail sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrpcasp 0 cvbpc cfoldp rail sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrpcasn 0 cvbpc cfoldn rail sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrncasp rail cvbnc csinkp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrncasn rail cvbnc csinkn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsink rail ccmc 0 0 sky130_fd_pr__nfet_01v8_lvt w=21 l=8.5 ad=6.09 as=6.09 pd=42.58 ps=42.58

.control
set num_threads=1

* no transient fallback for the operating point, which would settle whatever still floats
optran 1 1 1 0 1u 0

* every analysis opens a new plot, so vectors kept across analyses are made first
let supply = 0
let diff1 = 0
let diff2 = 0
let cm1 = 0
let cm2 = 0
let moved_sump1 = 0
let moved_sump2 = 0
let moved_sumn1 = 0
let moved_sumn2 = 0
let moved_cmc1 = 0
let moved_cmc2 = 0
let pm_worst = 1000
let cm_pm_worst = 1000
let gain_worst = 1000
let crossing_lowest = 1e12
let sat_worst = 1000
let gain_swing_worst = 1000
let amp_worst = 1000
let amp_swing_worst = 1000
let sat_swing_worst = 1000
let state = 1
let swing = 0
let mode = 0
let modes = 2
let dm = 0
let cm = 0
let plus = 0
let minus = 0
let dc_db = 0
let amp_db = 0
let beta = 0
let margin = 0
let crossing_mhz = 0

* phi1 at rest, then each defined node shifted by 10 mV in turn
* The outputs follow a shift one for one only where the node's name reached the amplifier's net.
op
if $sim_status > 0
  echo "Error: no operating point in phi1"
  quit 1
end
let supply = v(vdd)
let diff1 = v(w1p) - v(w1n)
let diff2 = v(w2p) - v(w2n)
let cm1 = (v(w1p) + v(w1n))/2
let cm2 = (v(w2p) + v(w2n))/2
alter vsump1 dc = 0.01
alter vsump2 dc = 0.01
op
let moved_sump1 = (v(w1p) - v(w1n) - diff1)/0.01
let moved_sump2 = (v(w2p) - v(w2n) - diff2)/0.01
alter vsump1 dc = 0
alter vsump2 dc = 0
alter vsumn1 dc = -0.01
alter vsumn2 dc = -0.01
op
let moved_sumn1 = (v(w1p) - v(w1n) - diff1)/0.01
let moved_sumn2 = (v(w2p) - v(w2n) - diff2)/0.01
alter vsumn1 dc = 0
alter vsumn2 dc = 0
alter vcmc1 dc = 0.01
alter vcmc2 dc = 0.01
op
let moved_cmc1 = ((v(w1p) + v(w1n))/2 - cm1)/0.01
let moved_cmc2 = ((v(w2p) + v(w2n))/2 - cm2)/0.01
alter vcmc1 dc = 0
alter vcmc2 dc = 0
echo "outputs moved by a shift of the defined sump, sumn, cmc: integ1 $&moved_sump1, $&moved_sumn1, $&moved_cmc1; integ2 $&moved_sump2, $&moved_sumn2, $&moved_cmc2"
let moved_least = min(min(min(moved_sump1, moved_sumn1), moved_cmc1), min(min(moved_sump2, moved_sumn2), moved_cmc2))
let moved_most = max(max(max(moved_sump1, moved_sumn1), moved_cmc1), max(max(moved_sump2, moved_sumn2), moved_cmc2))
if moved_least < 0.9 | moved_most > 1.1
  echo "Error: a defined summing node or cmc does not reach its amplifier"
end

* states: phi1 and phi2 at rest, then phi2 with the outputs 0.35 V either side of their common mode
while state < 5
  let phase = 1 + (state gt 1)
  let swing = 0.35*(state eq 3) - 0.35*(state eq 4)
  let modes = 2 - (state gt 2)
  set label = "phi1"
  if state gt 1
    set label = "phi2"
  end
  if state = 3
    set label = "phi2 at +0.35"
  end
  if state = 4
    set label = "phi2 at -0.35"
  end
  let high1 = (2 - phase)*supply
  let low1 = supply - high1
  let high2 = (phase - 1)*supply
  let low2 = supply - high2
  let unswing = -swing
  alter vp1 dc = $&high1
  alter vp1b dc = $&low1
  alter vp2 dc = $&high2
  alter vp2b dc = $&low2
  alter vp1s1 dc = $&high1
  alter vp1s1b dc = $&low1
  alter vsump1 dc = $&swing
  alter vsumn1 dc = $&unswing

  * operating point and the margin of each device group to saturation
  op
  if $sim_status > 0
    echo "Error: no operating point in $label"
    quit 1
  end
  let vdsat_inp = abs(@m.xrinp.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat_inn = abs(@m.xrinn.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat_tail = abs(@m.xrtail.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat_src = abs(@m.xrsrc.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_pcasp = abs(@m.xrpcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vdsat_pcasn = abs(@m.xrpcasn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vdsat_ncasp = abs(@m.xrncasp.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat_ncasn = abs(@m.xrncasn.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat_sink = abs(@m.xrsink.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let tail = v(xint1.xota.tail)
  let foldp = v(xint1.xota.foldp)
  let foldn = v(xint1.xota.foldn)
  let sinkp = v(xint1.xota.sinkp)
  let sinkn = v(xint1.xota.sinkn)
  let m_input = 1000*min(foldn - tail - vdsat_inp, foldp - tail - vdsat_inn)
  let m_tail = 1000*(tail - vdsat_tail)
  let m_source = 1000*(supply - max(foldp, foldn) - vdsat_src)
  let m_pcascode = 1000*min(foldp - v(outp) - vdsat_pcasp, foldn - v(outn) - vdsat_pcasn)
  let m_ncascode = 1000*min(v(outp) - sinkp - vdsat_ncasp, v(outn) - sinkn - vdsat_ncasn)
  let m_sink = 1000*(min(sinkp, sinkn) - vdsat_sink)
  let m_worst = min(min(min(m_input, m_tail), min(m_source, m_pcascode)), min(m_ncascode, m_sink))
  set group = "input pair"
  if m_tail = m_worst
    set group = "tail"
  end
  if m_source = m_worst
    set group = "pmos sources"
  end
  if m_pcascode = m_worst
    set group = "pmos cascodes"
  end
  if m_ncascode = m_worst
    set group = "nmos cascodes"
  end
  if m_sink = m_worst
    set group = "sinks"
  end
  let sump = v(xint1.sump)
  let sumn = v(xint1.sumn)
  let out_diff = v(w1p) - v(w1n)
  let out_cm = (v(w1p) + v(w1n))/2
  let cmc = v(xint1.cmc)
  let vcmref = v(vcmref1)
  echo "$label nodes (V): sump $&sump, sumn $&sumn, w1 $&out_diff differential at $&out_cm, cmc $&cmc, vcmref1 $&vcmref"
  echo "$label inner nodes (V): tail $&tail, foldp $&foldp, foldn $&foldn, sinkp $&sinkp, sinkn $&sinkn"
  echo "$label saturation margins (mV): input pair $&m_input, tail $&m_tail, pmos sources $&m_source, pmos cascodes $&m_pcascode, nmos cascodes $&m_ncascode, sinks $&m_sink (least: $group)"
  if state < 3
    if m_worst < sat_worst
      let sat_worst = m_worst
      set sat_where = "$group in $label"
    end
  else
    if m_worst < sat_swing_worst
      let sat_swing_worst = m_worst
      set swing_where = "$group in $label"
    end
  end

  let mode = 0
  while mode < modes
    let dm = (1 - mode)/2
    let cm = mode
    let plus = dm + cm
    let minus = cm - dm

    * voltage injection
    alter vtp ac = $&plus
    alter vtn ac = $&minus
    ac dec 20 10 2g
    if mode = 0
      let tv = -(v(outp) - v(outn))/(v(w1p) - v(w1n))
      let sum_diff = v(xint1.sump) - v(xint1.sumn)
      let amp_db = db((v(outp)[0] - v(outn)[0])/sum_diff[0])
      let beta = -real(sum_diff[0]/(v(w1p)[0] - v(w1n)[0]))
    else
      let tv = -(v(outp) + v(outn))/(v(w1p) + v(w1n))
    end
    set voltage_plot = $curplot
    alter vtp ac = 0
    alter vtn ac = 0

    * current injection
    alter itp ac = $&plus
    alter itn ac = $&minus
    ac dec 20 10 2g
    let tv = {$voltage_plot}.tv
    if mode = 0
      let into_amplifier = i(vtp) - i(vtn)
    else
      let into_amplifier = (i(vtp) + i(vtn))/2
    end
    let ti = into_amplifier/(1 - into_amplifier)
    alter itp ac = 0
    alter itn ac = 0

    * middlebrook's combination of the two injections
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let dc_db = loop_db[0]

    * the differential loop gain of phi2 at rest, for the datasheet's plot
    if state = 2
      if mode = 0
        wrdata ota1_loop_phi2.txt loop_db loop_deg
      end
    end
    let crossing = 0
    meas ac crossing when loop_db=0 fall=1
    if crossing = 0
      echo "Error: no crossing of the $label loop gain, $&dc_db dB at 10 Hz"
      let margin = -1000
      let crossing_mhz = 0
    else
      meas ac phase_at_crossing find loop_deg at=crossing
      let margin = 180 + phase_at_crossing
      let crossing_mhz = crossing/1e6
    end
    if mode = 0
      echo "$label differential: $&dc_db dB at 10 Hz (amplifier $&amp_db dB, feedback factor $&beta), crossing $&crossing_mhz MHz, margin $&margin deg"
    else
      echo "$label common mode: $&dc_db dB at 10 Hz, crossing $&crossing_mhz MHz, margin $&margin deg"
    end
    if state < 3
      if mode = 0
        let pm_worst = min(pm_worst, margin)
        let gain_worst = min(gain_worst, dc_db)
        let amp_worst = min(amp_worst, amp_db)
        let crossing_lowest = min(crossing_lowest, crossing_mhz)
      else
        let cm_pm_worst = min(cm_pm_worst, margin)
      end
    else
      let gain_swing_worst = min(gain_swing_worst, dc_db)
      let amp_swing_worst = min(amp_swing_worst, amp_db)
    end
    let mode = mode + 1
  end
  let state = state + 1
end

echo "least saturation margin: $sat_where at rest, $swing_where at swing"
echo "pm_deg = $&pm_worst"
echo "cm_pm_deg = $&cm_pm_worst"
echo "dc_gain_db = $&gain_worst"
echo "crossing_mhz = $&crossing_lowest"
echo "sat_margin_mv = $&sat_worst"
echo "dc_gain_swing_db = $&gain_swing_worst"
echo "amp_gain_db = $&amp_worst"
echo "amp_gain_swing_db = $&amp_swing_worst"
echo "sat_margin_swing_mv = $&sat_swing_worst"
.endc
.end
