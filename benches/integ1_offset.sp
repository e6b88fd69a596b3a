first-integrator input offset, eight integrations at zero input with the feedback dac held at zero
.include spice/integ1.spice
.include spice/integ2.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrefp refp_src 0 {vrefp}
vrefn refn_src 0 {vrefn}
rrefp refp_src refp 100
rrefn refn_src refn 100
crefp refp 0 100n
crefn refn 0 100n
ibias vbench ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p

* zero differential input through the source impedance
vin in_src 0 0.9
rinp in_src inp 1k
rinn in_src inn 1k
cinp inp 0 1n
cinn inn 0 1n

* clock rising at 0.5 us + k us; presets for clocks 0 and 1, reset in clock 2, integration from clock 3
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 50
vpd pd 0 0
vpre pre_src 0 pwl(0 {vdd} 1.6u {vdd} 1.605u 0)
vrst rst_src 0 pwl(0 0 1.6u 0 1.605u {vdd} 2.6u {vdd} 2.605u 0)
rpre pre_src pre_next 1k
rrst rst_src rst_next 1k
vlow low 0 0

xladder refp refn 0 vcm vcmi thp thn ladder
xbias vdd 0 ibias pdo pdob vbn vbnc vbp vbpc bias
xphases vdd 0 clk pd rst_next low low pre_next
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb
+ rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases
xint1 vdd 0 inp inn w2p w2n refp refn vcm vcmi vcmref low low vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb w1p w1n w1p w1n integ1
xint2 vdd 0 w1p w1n vcm vcmi vcmref vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p1h p1hb p2h p2hb rst2 rst2b pre preb w2p w2n w2p w2n integ2
xquant vdd 0 inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl quantizer

.save v(w1p) v(w1n)
.control
set num_threads=1
tran 20n 12.2u

* w1' moves by a quarter of the input each clock, so eight clocks give twice the offset
let w1d = v(w1p) - v(w1n)
meas tran w1_start find w1d at=3.95u
meas tran w1_end find w1d at=11.95u
let offset_mv = (w1_end - w1_start)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
