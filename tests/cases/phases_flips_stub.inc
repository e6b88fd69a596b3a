* phases as sources: update latches open (w high) from 9 ns after each rising clk crossing to wend
* (the falling crossing), less cut around the transfer clock; modes 6 ns after the rising crossing;
* capture latches open (ca high) from 28 to 42 ns after the falling crossing; outputs 2 ns after the
* modes; holdq goes to dip for 20 ns in the transfer clock
.subckt phases vdd vss clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab
+ p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb
vw w wcut pwl(0 {vdd} {wend} {vdd} {wend + 0.5n} 0 0.5115u 0 0.512u {vdd} 1u {vdd}) r=0
vwcut wcut vss pwl(0 0 3.4u 0 3.4005u {-cut} 4.1u {-cut} 4.1005u 0)
vwn wn vss pwl(0 0 {wend} 0 {wend + 0.5n} {vdd} 0.5115u {vdd} 0.512u 0 1u 0) r=0
vca ca vss pwl(0 0 0.0305u 0 0.031u {vdd} 0.0445u {vdd} 0.045u 0 1u 0) r=0
vrstq rstq vss pwl(0 0 2.5085u 0 2.509u {vdd} 3.5085u {vdd} 3.509u 0 5.5085u 0 5.509u {vdd} 6.5085u {vdd} 6.509u 0)
vholdq holdq vss pwl(0 0 3.5085u 0 3.509u {vdd} 3.8u {vdd} 3.8005u {dip} 3.8205u {dip} 3.821u {vdd}
+ 5.5085u {vdd} 5.509u 0)
vstep2q step2q vss pwl(0 0 4.5085u 0 4.509u {vdd} 5.5085u {vdd} 5.509u 0)
vpreq preq vss pwl(0 {vdd} 2.5085u {vdd} 2.509u 0)
vrst1 rst1 vss pwl(0 0 2.5105u 0 2.511u {vdd} 4.5105u {vdd} 4.511u 0 5.5105u 0 5.511u {vdd} 6.5105u {vdd} 6.511u 0)
vrst2 rst2 vss pwl(0 0 2.5105u 0 2.511u {vdd} 3.5105u {vdd} 3.511u 0 5.5105u 0 5.511u {vdd} 6.5105u {vdd} 6.511u 0)
vpre pre vss pwl(0 {vdd} 2.5105u {vdd} 2.511u 0)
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
