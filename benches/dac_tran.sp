* dac: charge into the plates and from the reference per clock for each decision

.param delay=10n

* supplies, reference and ladder
vdd vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source refp 100
rrefn refn_source refn 100
crefp refp 0 100n
crefn refn 0 100n
xladder refp refn 0 vcm vcmi thp thn ladder

* ammeters into the dac's reference pins
vmeterp refp refp_dac 0
vmetern refn refn_dac 0

* amplifier virtual grounds; current out of the plates is charge pushed into the integrator
vplatep platep 0 0.975
vplaten platen 0 0.975

* second-integrator outputs for step 2, w2 = +0.3 V differential, through 300 ohm
vw2p w2p_source 0 1.05
vw2n w2n_source 0 0.75
rw2p w2p_source w2p 300
rw2n w2n_source w2n 300
cw2p w2p 0 1p
cw2n w2n 0 1p

* phases, 1 MHz, 5 ns edges through 50 ohm; clocks 0 to 11 in step 1, 12 and 13 in step 2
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

* decisions by clock 0 +1 +1 0 0 -1 -1 +1 -1 0 +1 0 +1 -1, changing a delay after p2 rises
vdh dh_source 0 pwl(0 0 {1u + 0.5u + delay} 0 {1u + 0.505u + delay} {vdd} {3u + 0.5u + delay} {vdd} {3u + 0.505u + delay} 0 {7u + 0.5u + delay} 0 {7u + 0.505u + delay} {vdd} {8u + 0.5u + delay} {vdd} {8u + 0.505u + delay} 0 {10u + 0.5u + delay} 0 {10u + 0.505u + delay} {vdd} {11u + 0.5u + delay} {vdd} {11u + 0.505u + delay} 0 {12u + 0.5u + delay} 0 {12u + 0.505u + delay} {vdd} {13u + 0.5u + delay} {vdd} {13u + 0.505u + delay} 0)
vdl dl_source 0 pwl(0 0 {5u + 0.5u + delay} 0 {5u + 0.505u + delay} {vdd} {7u + 0.5u + delay} {vdd} {7u + 0.505u + delay} 0 {8u + 0.5u + delay} 0 {8u + 0.505u + delay} {vdd} {9u + 0.5u + delay} {vdd} {9u + 0.505u + delay} 0 {13u + 0.5u + delay} 0 {13u + 0.505u + delay} {vdd})
rdh dh_source dh 50
rdl dl_source dl 50

xdac vdd 0 refp_dac refn_dac vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b platep platen dac

.control
set num_threads=1
save platep platen vplatep#branch vplaten#branch vmeterp#branch

* dh and dl change 10 ns after p2 rises
tran 0.5n 14u

* plate charge in phi2 and reference charge over a clock from phi2 on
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

* dh and dl settled 10 ns before p2 rises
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
.end
