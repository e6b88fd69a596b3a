.subckt comparator vdd vss inp inn thp thn ck q qb

* strobe buffer; the strobe arrives with slow edges, and precharge and tail must not overlap for long
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small first stage, light load on the strobe line
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small first stage, light load on the strobe line
xckip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives tail and precharge gates, about 25 fF, in well under 1 ns
xckin cki ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives tail and precharge gates, about 25 fF, in well under 1 ns

* tail, off in precharge
xtail tail cki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak, so the input kick settles before the pairs decide; a strong tail put the trip point 12 mV off

* signal and threshold pairs in parallel; inp and thn pull the left side
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.6 um2 a device keeps the pair offset near 3 mV sigma
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xinp
xthn left thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ equal to the signal pair so the threshold is exactly thp - thn
xthp right thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xthn

* regenerative pair
xnl outl outr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum length for regeneration speed
xnr outr outl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xnl
xpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum length for regeneration speed
xpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xpl

* precharge of outputs and inner nodes
xprol outl cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, resets within the low half of ck
xpror outr cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, resets within the low half of ck
xpril left cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the inner node so no decision is remembered
xprir right cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears the inner node so no decision is remembered

* output inverters, equal loads on outl and outr whatever the held state
xsetp set outl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small load on the latch node
xsetn set outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small load on the latch node
xresetp reset outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xsetp
xresetn reset outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches xsetn

* nor set-reset latch, holds while set and reset are both low
xqp1 qtop reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pfets twice the nfet width
xqp2 q qb qtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pfets twice the nfet width
xqn1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next inverter
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next inverter
xqbp1 qbtop set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of the q gate
xqbp2 qb q qbtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror of the q gate
xqbn1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of the q gate
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror of the q gate

* wiring
cw_outl outl vss 2f
cw_outr outr vss 2f
cw_cki cki vss 3f
.ends
