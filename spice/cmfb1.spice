.subckt cmfb1 vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b pre preb

* fixed caps, output to control
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF a side, so that cmc follows the outputs by a third against its 2 pF of sink gates
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* switched caps, equal to the fixed ones so an error halves each clock
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* phase 1, charge to vcm against vcmref
xr1tp topp vcm p1 p1b vdd vss tgate
xr1tn topn vcm p1 p1b vdd vss tgate
xr1bp botp vcmref p1 p1b vdd vss tgate
xr1bn botn vcmref p1 p1b vdd vss tgate

* phase 2, across output and control
xr2tp topp outp p2 p2b vdd vss tgate
xr2tn topn outn p2 p2b vdd vss tgate
xr2bp botp cmc p2 p2b vdd vss tgate
xr2bn botn cmc p2 p2b vdd vss tgate

* preset of every plate
* the output switches hold the amplifier outputs at vcm, so the first conversion starts at the right common mode
xpop outp vcm pre preb vdd vss tgate
xpon outn vcm pre preb vdd vss tgate
xpoc cmc vcmref pre preb vdd vss tgate
xptp topp vcm pre preb vdd vss tgate
xptn topn vcm pre preb vdd vss tgate
xpbp botp vcmref pre preb vdd vss tgate
xpbn botn vcmref pre preb vdd vss tgate

.ends
