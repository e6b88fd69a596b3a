* phases under a compressed run of every mode change of a conversion, with two power-downs: the
* clock, power-down and the controller's mode outputs through the impedances of the conversion bench

* supply
vsup vdd 0 {vdd}

* clock, 50 ohm and 5 ns edges, crossing mid-rail at 0.5025 us + k us
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50

* power-down, 50 ohm and 2 ns edges: released 1 ns before the rising clk at 2.5025 us, entered at
* 87.8025 us in the third clock of a step 2, released again 0.4 us after the rising clk at 93.5025 us
vpd pd_src 0 pwl(0 {vdd} 2.5005u {vdd} 2.5025u 0 87.8015u 0 87.8035u {vdd} 93.9015u {vdd} 93.9035u 0)
rpd pd_src pd 50

* Controller mode outputs through its 1 kohm drivers. Each step starts 1.5 ns after a rising clk
* crossing (j + 0.504 us, the controller's clock-to-output) and takes 0.3 ns; the level set after
* edge j is captured at the falling clk of clock j and applied in clock j + 1. Power-down sets
* rst = hold = step2 = 0 and pre = 1 at once, 1.5 ns after pd crosses mid-rail. After a release
* come two synchroniser clocks and a warm-up clock, then conversions of a reset clock, 12 step-1
* clocks, the transfer clock and 8 step-2 clocks, each step 2 ending in the next reset:
*   release 2.5015 us: reset clocks 5, 27, 49, 71, transfer 18, 40, 62, 84, step 2 from 19, 41, 63, 85
*   power-down at 87.8025 us in clock 87
*   release 93.9025 us: reset clocks 97, 119, transfer 110, step 2 from 111
vrst rst_src 0 pwl(0 0 4.504u 0 4.5043u {vdd} 5.504u {vdd} 5.5043u 0
+ 26.504u 0 26.5043u {vdd} 27.504u {vdd} 27.5043u 0 48.504u 0 48.5043u {vdd} 49.504u {vdd} 49.5043u 0
+ 70.504u 0 70.5043u {vdd} 71.504u {vdd} 71.5043u 0 96.504u 0 96.5043u {vdd} 97.504u {vdd} 97.5043u 0
+ 118.504u 0 118.5043u {vdd} 119.504u {vdd} 119.5043u 0)
rrst rst_src rst_next 1k
vhold hold_src 0 pwl(0 0 17.504u 0 17.5043u {vdd} 26.504u {vdd} 26.5043u 0
+ 39.504u 0 39.5043u {vdd} 48.504u {vdd} 48.5043u 0 61.504u 0 61.5043u {vdd} 70.504u {vdd} 70.5043u 0
+ 83.504u 0 83.5043u {vdd} 87.804u {vdd} 87.8043u 0 109.504u 0 109.5043u {vdd} 118.504u {vdd} 118.5043u 0)
rhold hold_src hold_next 1k
vstep2 step2_src 0 pwl(0 0 18.504u 0 18.5043u {vdd} 26.504u {vdd} 26.5043u 0
+ 40.504u 0 40.5043u {vdd} 48.504u {vdd} 48.5043u 0 62.504u 0 62.5043u {vdd} 70.504u {vdd} 70.5043u 0
+ 84.504u 0 84.5043u {vdd} 87.804u {vdd} 87.8043u 0 110.504u 0 110.5043u {vdd} 118.504u {vdd} 118.5043u 0)
rstep2 step2_src step2_next 1k
vpre pre_src 0 pwl(0 {vdd} 4.504u {vdd} 4.5043u 0 87.804u 0 87.8043u {vdd} 96.504u {vdd} 96.5043u 0)
rpre pre_src pre_next 1k

* block under test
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

* what the measurement reads
.save v(vdd) v(clk) v(pd) v(rst_next) v(hold_next) v(step2_next) v(pre_next)
.save v(x1.rstq) v(x1.holdq) v(x1.step2q) v(x1.preq) v(x1.w) v(x1.ca) v(rst1) v(rst2) v(pre)

* the conversion bench's step limits: 20 ns, with no maximum step of the bench's own
.control
set num_threads=1
tran 20n 122.7u
.endc

.include benches/phases_flips_meas.inc
