mode flips of a phases stub that has no holdq node
.subckt phases vdd vss clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab
+ p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb
vw w vss pwl(0 {vdd} 0.0025u {vdd} 0.003u 0 0.5115u 0 0.512u {vdd} 1u {vdd}) r=0
vca ca vss pwl(0 0 0.0305u 0 0.031u {vdd} 0.0445u {vdd} 0.045u 0 1u 0) r=0
vrstq rstq vss 0
vstep2q step2q vss 0
vpreq preq vss 0
vrst1 rst1 vss 0
vrst2 rst2 vss 0
vpre pre vss 0
rp1 p1 vss 1k
rp1b p1b vss 1k
rp1a p1a vss 1k
rp1ab p1ab vss 1k
rp2 p2 vss 1k
rp2b p2b vss 1k
rp2a p2a vss 1k
rp2ab p2ab vss 1k
rp1s1 p1s1 vss 1k
rp1s1b p1s1b vss 1k
rp1s2 p1s2 vss 1k
rp1s2b p1s2b vss 1k
rp1h p1h vss 1k
rp1hb p1hb vss 1k
rp1ah p1ah vss 1k
rp1ahb p1ahb vss 1k
rp2h p2h vss 1k
rp2hb p2hb vss 1k
rrst1b rst1b vss 1k
rrst2b rst2b vss 1k
rpreb preb vss 1k
rpdo pdo vss 1k
rpdob pdob vss 1k
rstb stb vss 1k
.ends
.include tests/cases/phases_flips_harness.inc
.end
