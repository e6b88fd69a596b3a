* comparator: decision delay, threshold error and energy per decision

* supplies; the comparator has its own so that its energy is measured alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source refp 100
rrefn refn_source refn 100
crefp refp 0 100n
crefn refn 0 100n

* thresholds from the ladder through the quantizer's replica filter, 100 kohm and 600 fF
xladder refp refn 0 vcm vcmi thp_tap thn_tap ladder
xrthp thp_tap thp 0 sky130_fd_pr__res_high_po w=0.5 l=150
xrthn thn_tap thn 0 sky130_fd_pr__res_high_po w=0.5 l=150
xcthp thp 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcthn thn 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1

* strobe, 5 ns edges through 50 ohm, rises 0.2 us into each clock
vck ck_source 0 pulse(0 {vdd} 0.2u 5n 5n 0.5u 1u)
rck ck_source ck 50

* inputs through a switch resistance onto a 600 fF summing cap; levels are set in the control block
vinp inp_source 0 0.9
vinn inn_source 0 0.9
rinp inp_source sump 2k
rinn inn_source sumn 2k
xcsp sump 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcsn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1

xcomparator vddc 0 sump sumn thp thn ck q qb comparator

* next stage: the quantizer's output inverter with 50 fF on either output
xbp dhb qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn dhb qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpq dh q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnq dh q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcldb dhb 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xcld dh 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

.control
set num_threads=1
save ck q qb sump sumn thp thn vddc vddc#branch

* threshold at rest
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

* decision point, differential input ramps from th - 5 mV to th + 5 mV at 0.2 mV a clock
* a 0.1 ns step limit is needed; at 1 ns the near-metastable decisions at ff_hot scatter over 2 mV from step-size error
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

* delay, inputs alternate by clock between trip - od and trip + od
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
.end
