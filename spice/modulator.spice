.subckt modulator vdd vss inp inn refp refn ibias clk pd rst_next hold_next step2_next pre_next dh dl

* references and bias
xladder refp refn vss vcm vcmi thp thn ladder
xbias vdd vss ibias pdo pdob vbn vbnc vbp vbpc bias
xcmref vdd vss vbp vbpc vbnc vcmref1 vcmref2 cmref

* clock phases and re-timed modes
xphases vdd vss clk pd rst_next hold_next step2_next pre_next
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb
+ rst1 rst1b rst2 rst2b pre preb pdo pdob stb phases

* loop filter; each amplifier output joins the nets that sense it here
xinteg1 vdd vss inp inn w2p w2n refp refn vcm vcmi vcmref1 dh dl vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b rst1 rst1b pre preb w1p w1n w1p w1n integ1
xinteg2 vdd vss w1p w1n vcm vcmi vcmref2 vbn vbnc vbp vbpc
+ p1 p1b p1a p1ab p2 p2b p1h p1hb p2h p2hb rst2 rst2b pre preb w2p w2n w2p w2n integ2

* three-level quantizer
xquant vdd vss inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl quantizer

* long routes across the macro, about 0.1 fF/um
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p1s1 p1s1 vss 40f
cw_p1s1b p1s1b vss 40f
cw_p1s2 p1s2 vss 40f
cw_p1s2b p1s2b vss 40f
cw_stb stb vss 20f
cw_vcm vcm vss 60f
cw_vcmi vcmi vss 60f
cw_w1p w1p vss 30f
cw_w1n w1n vss 30f
cw_w2p w2p vss 40f
cw_w2n w2n vss 40f
cw_dh dh vss 20f
cw_dl dl vss 20f
.ends
