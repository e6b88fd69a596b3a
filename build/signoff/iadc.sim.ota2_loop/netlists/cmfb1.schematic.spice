* cmfb1
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt cmfb1 vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b pre preb
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xr1tp topp vcm p1 p1b vdd vss tgate
xr1tn topn vcm p1 p1b vdd vss tgate
xr1bp botp vcmref p1 p1b vdd vss tgate
xr1bn botn vcmref p1 p1b vdd vss tgate
xr2tp topp outp p2 p2b vdd vss tgate
xr2tn topn outn p2 p2b vdd vss tgate
xr2bp botp cmc p2 p2b vdd vss tgate
xr2bn botn cmc p2 p2b vdd vss tgate
xpop outp vcm pre preb vdd vss tgate
xpon outn vcm pre preb vdd vss tgate
xpoc cmc vcmref pre preb vdd vss tgate
xptp topp vcm pre preb vdd vss tgate
xptn topn vcm pre preb vdd vss tgate
xpbp botp vcmref pre preb vdd vss tgate
xpbn botn vcmref pre preb vdd vss tgate
cw_cmc cmc vss 8f
cw_topp topp vss 2f
cw_topn topn vss 2f
cw_botp botp vss 2f
cw_botn botn vss 2f
.ends cmfb1
