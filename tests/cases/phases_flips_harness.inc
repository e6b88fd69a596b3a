* sources of the mode-flips bench, through the same impedances, around a phases stub; five clocks
* judged: warm-up, reset, transfer, step 2, reset
.param vdd=1.8
* the stub as drawn; a deck changes these after its includes, where the last .param wins
.param dip={vdd} cut=0 wend=0.0025u
vsup vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 50

* controller levels, set 1.5 ns after rising clk j for clock j + 1
vrst rst_src 0 pwl(0 0 1.504u 0 1.5043u {vdd} 2.504u {vdd} 2.5043u 0 4.504u 0 4.5043u {vdd} 5.504u {vdd} 5.5043u 0)
rrst rst_src rst_next 1k
vhold hold_src 0 pwl(0 0 2.504u 0 2.5043u {vdd} 4.504u {vdd} 4.5043u 0)
rhold hold_src hold_next 1k
vstep2 step2_src 0 pwl(0 0 3.504u 0 3.5043u {vdd} 4.504u {vdd} 4.5043u 0)
rstep2 step2_src step2_next 1k
vpre pre_src 0 pwl(0 {vdd} 1.504u {vdd} 1.5043u 0)
rpre pre_src pre_next 1k

x1 vdd 0 clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab
+ p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases

.control
set num_threads=1
tran 20n 8u
.endc

.include benches/phases_flips_meas.inc
