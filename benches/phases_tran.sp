phases: non-overlap, early phases, mode re-timing and supply current

* clock and power-down
vclk clks 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2.350u {vdd} 2.355u 0 12.400u 0 12.405u {vdd} 18.800u {vdd} 18.805u 0)
rpd pds pd 50

* modes of the next clock, changed 5 ns after each rising clk
vrst rsts 0 pwl(0 0 4.105u 0 4.110u {vdd} 5.105u {vdd} 5.110u 0 10.105u 0 10.110u {vdd} 11.105u {vdd} 11.110u 0
+ 20.105u 0 20.110u {vdd} 21.105u {vdd} 21.110u 0)
rrst rsts rst_next 50
vhold holds 0 pwl(0 0 7.105u 0 7.110u {vdd} 10.105u {vdd} 10.110u 0)
rhold holds hold_next 50
vstep2 step2s 0 pwl(0 0 8.105u 0 8.110u {vdd} 10.105u {vdd} 10.110u 0)
rstep2 step2s step2_next 50
vpre pres 0 pwl(0 {vdd} 4.105u {vdd} 4.110u 0 12.105u 0 12.110u {vdd} 20.105u {vdd} 20.110u 0)
rpre pres pre_next 50

* block under test
vsup vdd 0 {vdd}
x1 vdd 0 clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab
+ p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases

* switch and wire load, 250 fF a line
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

* phase families, each the larger of its members at every point
let f1 = v(p1)
let f1 = f1 + (v(p1a) - f1)*(v(p1a) gt f1)
let f1 = f1 + (v(p1s1) - f1)*(v(p1s1) gt f1)
let f1 = f1 + (v(p1s2) - f1)*(v(p1s2) gt f1)
let f1 = f1 + (v(p1h) - f1)*(v(p1h) gt f1)
let f1 = f1 + (v(p1ah) - f1)*(v(p1ah) gt f1)
let f2 = v(p2)
let f2 = f2 + (v(p2a) - f2)*(v(p2a) gt f2)
let f2 = f2 + (v(p2h) - f2)*(v(p2h) gt f2)

* non-overlap and early fall over the running clocks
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

* mode outputs may move only with every phase off, clk high and pd low
let quiet = (f1 lt vl) & (f2 lt vl) & (v(clk) gt vh)
let awake = v(pd) lt vl
let bad = 0*f1
let modes = 0
foreach node rst1 rst1b rst2 rst2b pre preb
  let moving = (v($node) gt vl) & (v($node) lt vu)
  let bad = bad + moving*awake*(1 - quiet)
end
let mode_edge_ok = 1 - (vecmax(bad) gt 0)

* mode edges against the phases around them, at reset, step 1, transfer and step 2 clocks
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

* the modes did move: transfer and step 2 clocks
meas tran rst1_hold avg v(rst1) from=8.3u to=8.4u
meas tran rst1_step2 avg v(rst1) from=9.3u to=9.4u
meas tran rst2_reset avg v(rst2) from=5.3u to=5.4u
meas tran p1s2_step2 max v(p1s2) from=9.1u to=9.6u
meas tran p1h_hold max v(p1h) from=9.1u to=9.6u
meas tran pre_warm avg v(pre) from=20.3u to=20.4u
meas tran pre_conv avg v(pre) from=6.3u to=6.4u
let mode_seen = (rst1_hold gt vu) & (rst1_step2 lt vl) & (rst2_reset gt vu) & (p1s2_step2 gt vu) & (p1h_hold lt vl) & (pre_warm gt vu) & (pre_conv lt vl)

* power down: phase 1 with its early and step-1 members high so that every plate is tied, phase 2 and
* resets low, pre high
let g1 = v(p1)
let g1 = g1 + (v(p1a) - g1)*(v(p1a) lt g1)
let g1 = g1 + (v(p1s1) - g1)*(v(p1s1) lt g1)
let g1 = g1 + (v(p1h) - g1)*(v(p1h) lt g1)
meas tran pd_phase min g1 from=13.1u to=18.1u
meas tran pd_phase2 max f2 from=13.1u to=18.1u
meas tran pd_stb max v(stb) from=13.1u to=18.1u
meas tran pd_rst1 max v(rst1) from=13.1u to=18.1u
meas tran pd_rst2 max v(rst2) from=13.1u to=18.1u
meas tran pd_pre min v(pre) from=13.1u to=18.1u
let pd_state_ok = (pd_phase gt vu) & (pd_phase2 lt vl) & (pd_stb lt vl) & (pd_rst1 lt vl) & (pd_rst2 lt vl) & (pd_pre gt vu)

* release from power-down: nothing before the next rising clk, then whole phases
meas tran wake1_early max f1 from=2.36u to=3.1u
meas tran wake2_early max f2 from=2.36u to=3.5u
meas tran wake1_width trig v(p1) val=vh rise=1 from=3.1u targ v(p1) val=vh fall=1 from=3.1u
meas tran wake3_early max f1 from=18.81u to=19.1u
meas tran wake4_early max f2 from=18.81u to=19.5u
meas tran wake2_width trig v(p1) val=vh rise=1 from=19.1u targ v(p1) val=vh fall=1 from=19.1u
let release_ok = (wake1_early lt vl) & (wake2_early lt vl) & (wake3_early lt vl) & (wake4_early lt vl) & (wake1_width gt 470n) & (wake2_width gt 470n)

* output edges, 10 to 90 percent, at a step-1 clock
meas tran p1_rise_t trig v(p1) val=vl rise=1 from=6.1u targ v(p1) val=vu rise=1 from=6.1u
meas tran p2_fall_t trig v(p2) val=vu fall=1 from=7.1u targ v(p2) val=vl fall=1 from=7.1u
let edge_ns = p1_rise_t*1e9
if p2_fall_t > p1_rise_t
  let edge_ns = p2_fall_t*1e9
end

* phase 1's extension, from the strobe's rise to p1's fall: the comparators decide inside it
* strobe's fall ahead of the rise of phase 2, which closes the DAC on the decision
* mode capture: the capture latches close as ca falls, after the falling clk edge
let ext = 1
let lead = 1
let cap_min = 1
let cap_max = 0
let k = 4
while k < 23
  if (k < 12) | (k > 19)
    let te = 100n + k*1u
    let tm = 600n + k*1u
    let tn = tm + 500n
    meas tran stbrise when v(stb)=vh rise=1 from=$&tm to=$&tn
    meas tran stbfall when v(stb)=vh fall=1 from=$&te to=$&tm
    meas tran p1f when v(p1)=vh fall=1 from=$&tm to=$&tn
    meas tran p2r when v(p2)=vh rise=1 from=$&tm to=$&tn
    meas tran clkf when v(clk)=vh fall=1 from=$&tm to=$&tn
    meas tran capf when v(x1.ca)=vh fall=1 from=$&tm to=$&tn
    if p1f - stbrise < ext
      let ext = p1f - stbrise
    end
    if p2r - stbfall < lead
      let lead = p2r - stbfall
    end
    if capf - clkf < cap_min
      let cap_min = capf - clkf
    end
    if capf - clkf > cap_max
      let cap_max = capf - clkf
    end
  end
  let k = k + 1
end
let extension_ns = ext*1e9
let strobe_lead_ns = lead*1e9
let capture_ns = cap_min*1e9
let capture_max_ns = cap_max*1e9

* supply current converting and powered down with clk running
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
echo "extension_ns = $&extension_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "capture_ns = $&capture_ns"
echo "capture_max_ns = $&capture_max_ns"
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
