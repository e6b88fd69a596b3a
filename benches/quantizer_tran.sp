* quantizer: decisions around both thresholds in both steps, weights 1:8:3 and 0:4:3

* supplies and reference
vdd vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
vrefn refn_source 0 {vrefn}
rrefp refp_source refp 100
rrefn refn_source refn 100
crefp refp 0 100n
crefn refn 0 100n
xladder refp refn 0 vcm vcmi thp thn ladder

* clock index, 12-clock segments and the scanned loop input y
* the index steps 0.7 us into each clock, inside phi2; two warm-up clocks come first
bindex index 0 v = floor((time + 0.3u)/1u) - 2
bsegment segment 0 v = v(index) < 0 ? -1 : floor(v(index)/12)
bsign sign 0 v = (v(segment) - 2*floor(v(segment)/2)) < 0.5 ? 1 : -1
by y 0 v = v(index) < 0 ? 0 : v(sign)*(0.41 + 0.02*(v(index) - 12*v(segment)))

* segments: 0-1 u, 2-3 w1, 4-5 w2 in step 1; 6-7 w1, 8-9 x in step 2 against an opposite full-scale u
bu ud 0 v = v(segment) > -0.5 && v(segment) < 1.5 ? 1.8*v(y) : (v(segment) > 7.5 ? -0.9*v(sign) : 0)
bw1 w1d 0 v = v(segment) > 1.5 && v(segment) < 3.5 ? 0.45*v(y)/2 : (v(segment) > 5.5 && v(segment) < 7.5 ? 0.45*v(y) : 0)
bw2 w2d 0 v = (v(segment) > 3.5 && v(segment) < 5.5) || v(segment) > 7.5 ? 0.6*v(y) : 0

* input through 1 kohm, amplifier outputs through 300 ohm
binp inp_source 0 v = 0.9 + 0.5*v(ud)
binn inn_source 0 v = 0.9 - 0.5*v(ud)
bw1p w1p_source 0 v = 0.9 + 0.5*v(w1d)
bw1n w1n_source 0 v = 0.9 - 0.5*v(w1d)
bw2p w2p_source 0 v = 0.9 + 0.5*v(w2d)
bw2n w2n_source 0 v = 0.9 - 0.5*v(w2d)
rinp inp_source inp 1k
rinn inn_source inn 1k
rw1p w1p_source w1p 300
rw1n w1n_source w1n 300
rw2p w2p_source w2p 300
rw2n w2n_source w2n 300
cinp inp 0 1p
cinn inn 0 1p
cw1p w1p 0 1p
cw1n w1n 0 1p
cw2p w2p 0 1p
cw2n w2n 0 1p

* phases, 1 MHz, 5 ns edges through 50 ohm
* stb rises 20 ns before p1 falls, so the comparators decide while the bottom plates are still driven, and falls just before p2 does
vp1 p1_source 0 pulse(0 {vdd} 10n 5n 5n 470n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n 5n 5n 470n 1u)
vstb stb_source 0 pulse(0 {vdd} 455n 5n 5n 510n 1u)
bp1s1 p1s1_source 0 v = v(segment) < 5.5 ? v(p1_source) : 0
bp1s2 p1s2_source 0 v = v(segment) > 5.5 ? v(p1_source) : 0
bp1s1b p1s1b_source 0 v = {vdd} - v(p1s1_source)
bp1s2b p1s2b_source 0 v = {vdd} - v(p1s2_source)
bp2b p2b_source 0 v = {vdd} - v(p2_source)
rp1s1 p1s1_source p1s1 50
rp1s1b p1s1b_source p1s1b 50
rp1s2 p1s2_source p1s2 50
rp1s2b p1s2b_source p1s2b 50
rp2 p2_source p2 50
rp2b p2b_source p2b 50
rstb stb_source stb 50

xquantizer vdd 0 inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl quantizer

* dac logic and output pin, about 50 fF each
xcdh dh 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcdl dl 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* gear at a 0.2 ns step. At ff_hot a decision takes about 1 ns, and with the trapezoid at a 1 ns step the
* latch nodes rang from step to step, so decisions came out reversed or with both outputs low. Gear at 1 ns
* still moved some thresholds by one step of y.
.options method=gear

.control
set num_threads=1
save dh dl y vdd
tran 0.2n 122u
let half = 0.5*v(vdd)[0]

* first clock of each segment at which the expected output is set, threshold midway below it
let thresholds = vector(10)
let wrong = 0
let segment = 0
while segment lt 10
  let first = 99
  let clock = 0
  while clock lt 12
    let ts = (12*segment + clock + 2)*1e-6 + 0.95e-6
    set ts = "$&ts"
    meas tran vdh find v(dh) at=$ts
    meas tran vdl find v(dl) at=$ts
    let high = vdh gt half
    let low = vdl gt half
    let positive = (segment - 2*floor(segment/2)) lt 0.5
    if positive
      let hit = high
      let other = low
    else
      let hit = low
      let other = high
    end
    if other
      let wrong = wrong + 1
    end
    if (hit & (first gt 98))
      let first = clock
    end
    if ((first lt 98) & (hit lt 0.5))
      let wrong = wrong + 1
    end
    let clock = clock + 1
  end
  let magnitude = 0.4 + 0.02*first
  if positive
    let thresholds[segment] = magnitude
  else
    let thresholds[segment] = -magnitude
  end
  let segment = segment + 1
end

let th_step1_u_pos = thresholds[0]
echo "th_step1_u_pos = $&th_step1_u_pos"
let th_step1_u_neg = thresholds[1]
echo "th_step1_u_neg = $&th_step1_u_neg"
let th_step1_w1_pos = thresholds[2]
echo "th_step1_w1_pos = $&th_step1_w1_pos"
let th_step1_w1_neg = thresholds[3]
echo "th_step1_w1_neg = $&th_step1_w1_neg"
let th_step1_w2_pos = thresholds[4]
echo "th_step1_w2_pos = $&th_step1_w2_pos"
let th_step1_w2_neg = thresholds[5]
echo "th_step1_w2_neg = $&th_step1_w2_neg"
let th_step2_w1_pos = thresholds[6]
echo "th_step2_w1_pos = $&th_step2_w1_pos"
let th_step2_w1_neg = thresholds[7]
echo "th_step2_w1_neg = $&th_step2_w1_neg"
let th_step2_x_pos = thresholds[8]
echo "th_step2_x_pos = $&th_step2_x_pos"
let th_step2_x_neg = thresholds[9]
echo "th_step2_x_neg = $&th_step2_x_neg"
echo "wrong_decisions = $&wrong"
.endc
.end
