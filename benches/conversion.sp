one conversion, the first after a long power-down, released 1 ns before a rising clock edge
.include spice/integ1.spice
.include spice/integ2.spice
.include spice/modulator.spice
.include benches/macro_conditions.inc
.param vin=0.3 rref=100 t_release=2.5015u

* nodes that float in power-down start at a rail, as after a long power-down
.ic v(xmod.xquant.sump)={vdd} v(xmod.xquant.sumn)=0
.ic v(xmod.xinteg1.xota.foldp)={vdd} v(xmod.xinteg1.xota.foldn)={vdd} v(xmod.xinteg1.xota.tail)=0
.ic v(xmod.xinteg1.xota.sinkp)=0 v(xmod.xinteg1.xota.sinkn)=0
.ic v(xmod.xinteg2.xota.foldp)={vdd} v(xmod.xinteg2.xota.foldn)={vdd} v(xmod.xinteg2.xota.tail)=0
.ic v(xmod.xinteg2.xota.sinkp)=0 v(xmod.xinteg2.xota.sinkn)=0
.ic v(xmod.xcmref.k1)=0 v(xmod.xcmref.k2)=0

* Latches hold a state of their own in power-down. The operating-point solve can leave one at its
* balance point, where it draws about 100 uA at ff_hot; a real latch settles to one side, so each starts there.
.ic v(xmod.xquant.qhigh)=0 v(xmod.xquant.qhighb)={vdd} v(xmod.xquant.qlow)=0 v(xmod.xquant.qlowb)={vdd}

.save v(xmod.w1p) v(xmod.w1n) v(xmod.w2p) v(xmod.w2n) v(xmod.vbn) v(xmod.vbp) v(xmod.rst2) v(vdd) i(vdd) v(pd)
.save v(ready) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12)
.save v(c13) v(c14) v(c15) v(c16) v(c17)

* KLU for the sparse solve. Gear integration at the default truncation tolerance: with the plain
* trapezoid the phase generator's flop nodes rang (a sign change from step to step after each clock
* edge) and the mode flops flipped on clock edges; in a conversion at ff_hot W2' drifted 87 mV
* through step 2 at the residue input; a damped trapezoid (xmu 0.45) flipped them on every falling
* clock there; gear with the truncation tolerance of 3 that had halved the trapezoid's run time
* flipped them on two falling clocks at tt (W2' moved 180 mV at 0 V). Gear at the default tolerance
* held them at tt and ff_hot (see the note on mode-flop flips in the design failures).
.options klu method=gear

.control
set num_threads=1
tran 20n 106.5u
rusage all
let vdd_v = v(vdd)[0]
let w1d = v(xmod.w1p) - v(xmod.w1n)
let w2d = v(xmod.w2p) - v(xmod.w2n)
let cm1 = (v(xmod.w1p) + v(xmod.w1n))/2
let cm2 = (v(xmod.w2p) + v(xmod.w2n))/2
let into_clock = (time - 0.5u) - 1u*floor((time - 0.5u)/1u)
let late_phi1 = (into_clock gt 0.35u) * (into_clock lt 0.48u)

* release, and the reset clock: first rise of the second integrator's reset after it
let vh = vdd_v/2
meas tran t_release when v(pd)=$&vh fall=1
let in_reset = (v(xmod.rst2) gt vdd_v/2)*(time gt t_release)
let t_reset = vecmin(time*in_reset + 1*(1 - in_reset))
let t_read = t_reset + 98.6u
let t1 = t_reset + 1.45u
let t66 = t_reset + 66.45u
let t97 = t_reset + 97.45u
let t20 = t_reset + 20.45u

* code bits, two's complement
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
let ready = ready_level gt vdd_v/2

* sequence figures
meas tran w1_at1 find w1d at=$&t1
meas tran w1_at66 find w1d at=$&t66
meas tran w2_at66 find w2d at=$&t66
meas tran w2_at97 find w2d at=$&t97
let during = (time gt t_reset) * (time lt t_reset + 98u)
let w2_peak_v = vecmax(abs(w2d)*during)
let w1_first_mv = abs(w1_at1)*1e3
let w1_step2_mv = abs(w1_at66)*1e3
let w2_drift_mv = abs(w2_at97 - w2_at66)*1e3

* start-up: for each signal, the last late-phi1 sample before clock 20 that is off its clock-20 value
* by more than 2 mV (bias lines) or 5 mV (common modes)
let window = late_phi1 * (time gt t_release) * (time lt t20)
meas tran vbn_ref find v(xmod.vbn) at=$&t20
meas tran vbp_ref find v(xmod.vbp) at=$&t20
meas tran cm1_ref find cm1 at=$&t20
meas tran cm2_ref find cm2 at=$&t20
let settled_vbn = vecmax(time*window*(abs(v(xmod.vbn) - vbn_ref) gt 2m))
let settled_vbp = vecmax(time*window*(abs(v(xmod.vbp) - vbp_ref) gt 2m))
let settled_cm1 = vecmax(time*window*(abs(cm1 - cm1_ref) gt 5m))
let settled_cm2 = vecmax(time*window*(abs(cm2 - cm2_ref) gt 5m))
let settled = t_release
let last = 0
if settled_vbn > settled
  let settled = settled_vbn
  let last = 1
end
if settled_vbp > settled
  let settled = settled_vbp
  let last = 2
end
if settled_cm1 > settled
  let settled = settled_cm1
  let last = 3
end
if settled_cm2 > settled
  let settled = settled_cm2
  let last = 4
end
let start_us = (t_reset - t_release)*1e6
let settle_margin_us = (t_reset - settled)*1e6
let settled_us = (settled - t_release)*1e6

* supply currents: powered down before the release, converting over clocks 2 to 95
let t_pd_end = t_release - 0.1u
meas tran idd_down avg i(vdd) from=1u to=$&t_pd_end
let t_conv_start = t_reset + 2u
let t_conv_end = t_reset + 95u
meas tran idd_conv avg i(vdd) from=$&t_conv_start to=$&t_conv_end
let idd_pd_ua = -idd_down*1e6
let idd_active_ua = -idd_conv*1e6

echo "code = $&code"
echo "ready = $&ready"
echo "start_us = $&start_us"
echo "settle_margin_us = $&settle_margin_us"
echo "settled_us = $&settled_us"
echo "last_settled = $&last"
echo "w1_first_mv = $&w1_first_mv"
echo "w1_step2_mv = $&w1_step2_mv"
echo "w2_drift_mv = $&w2_drift_mv"
echo "w2_peak_v = $&w2_peak_v"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
