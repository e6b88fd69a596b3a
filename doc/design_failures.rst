Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that is now in
the design or bench.

Transmission gates dead at mid-rail
-----------------------------------
A regular-Vt transmission gate of 1 um showed about 400 kohm at 0.9 V at ss, 1.7 V, -40 C, because
both devices sit near threshold there with body effect. The tgate cells use low-Vt devices, about
4.4 kohm a unit at that corner.

Both integrators inverted
-------------------------
The first conversion integrated the input with the wrong sign and the loop ran away. A bottom plate
that falls from the input to the common mode takes charge out of the summing node it is joined to,
so each half of the integrator inverts. The top plates now join the opposite summing node in phi2,
in both integrators.

Slow common-mode feedback of the first amplifier
------------------------------------------------
Three clocks after the preset was released the first amplifier's output common mode was still
221 mV off at ff_hot. Its control node carries about 2 pF of sink gates against 55 fF of feedback
caps, so each clock corrected about 5% of the error. The first integrator now has its own cell,
cmfb1, with 0.5 pF caps.

Reference current returned into the supply in power-down
-------------------------------------------------------
The bias block tied the ibias pin to vdd in power-down, so the bench's 5 uA reference flowed back
into the supply pin and the power-down supply current read -4.8 uA. The pin is now pulled to vss in
power-down.

Bias pin switch at ss_cold
--------------------------
An nfet alone between the ibias pin and the bias network left the pin at 2.3 V at ss_cold, from body
effect at a 0.95 V source. It is a low-Vt pair now.

First amplifier gain
--------------------
The first amplifier gave 60 to 64 dB. The low-Vt pmos cascodes at L = 0.5 um had an intrinsic gain
of 24 and the low-Vt sinks sat near triode at 0.2 V. The cascodes are at L = 1.5 um and the bias
resistor gives the sinks about 0.3 V. Under a 0.35 V swing a side the gain was then 67 dB, with the
pmos sources near triode, so they are W = 12 um, L = 6 um units with a longer cascode-bias diode.

Bias start-up
-------------
The bias took 2.4 us to settle, because a 5 uA replica branch slewed about 19 pF of pmos source
gates. That branch carries 10 uA, which gives 1.2 to 1.3 us.

Bias power-down leakage
-----------------------
Powered down, the bias block drew 0.86 uA at ff_hot through the minimum-length low-Vt pin switch at
1.9 V. The switch devices are at L = 0.5 um and 1 um, giving 8 nA.

Comparator decisions
--------------------
The comparator decided backwards at 1 mV with over 4 mV of offset, because a 5 ns strobe edge let the
precharge devices fight the tail during the decision. A two-inverter strobe buffer sits inside the
comparator. Its decision also depended on the previous state while a NAND latch loaded the two
outputs unequally, so the outputs go through inverters into a NOR latch.

Quantizer threshold
-------------------
The quantizer's threshold read 0.61 instead of 0.5, from about 20 mV of common-mode kick on the
summing nodes that the stiff ladder taps did not see. The comparators are strobed while the bottom
plates are still driven, the tail is weak (W = 0.5 um, L = 1 um), and each threshold input sees a
12-unit replica of the summing node behind 100 kohm. The phase generator therefore holds phi1
about 25 ns past the fall of CLK, and the strobe rises with the fall of CLK.

Phase generator timing
----------------------
The first long-channel delay stages were about 0.9 ns each and gave a 5.7 ns gap, so the gap and
early-phase stages use longer channels. At ff_hot the second clock enable was set on the falling
clock edge while the clock was still half high, which gave a phi2 before the first phi1 after
release. The first enable is delayed by two slow stages and the phi2 side is enabled a few ns after
the second enable.

Whole-converter run time
------------------------
The first conversion took 16 min on one thread. A time step of 2 ns given to tran also set the
largest step, and reltol = 1e-4 doubled the points at each clock edge. The benches give tran a 20 ns
step and keep the default tolerances. KLU and a truncation tolerance of 3 later brought a conversion
to about 8 min, but at that tolerance the mode flops flipped (see below); with gear at the default
tolerance a conversion of 0 V at tt takes 1012 s of CPU, against the 6 min aim, open in
signoff/pending.

Where the time of a conversion goes
-----------------------------------
A profile of the first 20 us of a conversion at tt (the CI deck of commit 2747884 with ``rusage
all``, one thread) took 245 s: 18150 time points, of which 5202 were rejected, and 66310 Newton
iterations; loading the devices took 183 s, factoring 22 s. The macro has 845 MOSFETs (phase
generator 382, integ1 extracted 195, quantizer 114, integ2 110). In a clock of the run from 5.5 to
12 us, about 660 of its 725 points fall in the 40 to 60 ns after each clock edge, where the gates
switch and the amplifiers slew; the rest of the clock runs at the 20 ns step. Options tried on
the first 12 or 20 us of the same deck, one at a time:

- a truncation tolerance of 1, 3 or 14 and ``itl4 = 30`` left the points and iterations unchanged,
  so the step there is not set by the truncation test;
- ``reltol = 2e-3`` cut the iterations by 13 % and the run by 18 %, not taken (a coarser tolerance
  on a 0.03 % FS row);
- ``bypass = 1`` (device evaluation skipped while its terminal voltages stand still) cut the load
  time by 31 % and the run by 23 %, but moved whole conversions: at ff_hot 0 V from 106 to 87,
  0.3 V from 10813 to 10791 and 0.6 V from 21558 to 21533 (the bow stayed at 19 codes), at tt
  0.3 V from 10813 to 10799. A solver option that moves codes by 25 is not taken.
- integ2_hold with 20 ns steps and ``bypass = 1``: W2' moved 1.3 V over step 2 at tt and 0.29 V at
  tt, 1.7 V, -40 C, jumps of the size that the mode-flop flips gave (their waveforms were not
  examined), so that bench keeps its 2 ns steps and no bypass.

The cost is in the number of devices switching at each edge and in the per-device evaluation of
the kit's models, neither of which a solver option removes without moving the codes. The run time
row stays open in signoff/pending. CI with seven conversions a corner and three with long
reference leads took 5908 s (CI run of ca332ac): side by side, a conversion took 1.6 to 2 times
its CPU time alone, and integ2_hold ran past signoff's time-out. CI now converts five inputs a
corner (function, bow and residue), fifteen side by side, which took 4579 s (CI run of acb21e8,
where integ2_hold again ran past the time-out); the range ends and the reference-lead case are a
sweep outside CI, and so are the crossings of the supply and temperature ranges, as the
specification's sign-off section allows for longer sweeps.

CI oversubscribed past the landing's limit
------------------------------------------
A clean-clone CI of commit 9eafdfb took 137.7 min and failed when the conversion bench at ss_cold
reached its 100-minute time-out. signoff counts a command bench as one job, so the conversion and
agreement benches started their conversions side by side inside one job each while signoff filled
the cores with other jobs, and ``make signoff`` ran both configurations with as many jobs as cores:
19 to 26 ngspice processes ran on 8 cores. The agreement bench converted three inputs that the
conversion bench already converted at tt, and the planted model fault reran the model bench at
every corner after the specification rows. The conversions and the model's block runs now take a
slot of a machine-wide pool of lock files as large as the cores, which also withholds a slot while
the machine runs a simulation a core (benches/slots.py); the conversion bench at tt runs the
model's block runs beside its own conversions for the agreement row; the model fault fails a
project row with the INL row's bound at tt alone (inl_typical); and the first integrator's
configuration runs beside the macro's one job at a time. Every conversion log now ends with
ngspice's statistics. In the clean-clone CI runs of commits ff62ec4 and 46cf22b (8 cores) at most
10 and 9 ngspice processes ran at once, the whole runs took 56.6 and 70.3 min and 399 and 488 min of
CPU as the machine's own speed moved, the faults 5.0 and 4.4 min, and the fifteen codes and the
agreement (0.0155 % FS) were those of the earlier runs. That is still above the plan's 50 minutes:
the fifteen conversions alone took 267 and 339 min of CPU, and the run-time row stays open in
signoff/pending.

Time-outs set on a fast machine
-------------------------------
The time-outs of signoff/iadc.toml were about 1.5 times the benches' runs in the clean-clone CI run
of commit 91c4c6e, where a conversion took 662 to 805 s of CPU. In two clean-clone runs of commit
cd2cca8 on a loaded machine, where a conversion's run took 2493 to 2716 s by ngspice's own clock,
the conversion bench reached its 62 min at every corner. The model bench reached its 35 min with
most block runs still waiting for slots behind the conversions, so the idd goals had no figure and
the model fault could not fail its row. The landing of that commit failed the same way after 4012 s.
The time-outs now allow a much slower machine (95 min for the conversion and model benches, 30 for
the hold bench and 20 for the phase generator's). The block runs that the agreement and the model
bench both make at tt are made once in a sign-off run. A model run at tt took 586 s of CPU with its
block runs and 24 s when it found them made (two runs one after the other outside CI, the same INL,
noise and SQNR).

The clean-clone run of commit f764249, with these time-outs, exited 0 in 73.3 min of wall and 424
min of CPU on the same machine, its conversions 969 to 1171 s of CPU each and its codes those of the
run of 91c4c6e. Conversions and block runs had taken free slots in no order, so five conversions
started late and, for the last 9 min of the specification rows, ran with nothing else beside them.
Conversions now queue ahead of block runs in the pool.

The clean-clone run of commit 569695c ran while the machine's hypervisor took 8 to 49 % of the busy
time of its cores (five samples). After 51 min six of the fifteen conversions were done, at about
2000 s each by ngspice's clock, and at that rate the last ones would have ended at about the 95 min
time-out, so the run was stopped there. The conversion and model benches now stop at 105 min, which
with the planted faults after them still ends inside the landing's 120 min.

Phase generator rebuilt
-----------------------
The phase generator set half of a conversion's devices (458 of its MOSFETs) and delayed with 24
long-channel inverters that fired one after another after each clock edge, and it captured the
modes on the rising clock edge on which the controller changes them. Each delay is now one RC of
the kit's high-resistance poly (0.35 um wide) and a MIM capacitor into a single inverter with
0.5 um channels, squared by a minimum one; the modes are captured in the gap after phase 1 and
applied in the gap after phase 2, and the block holds 308 MOSFETs (thirteen output pairs and the
strobe driver 66, eight mode latches 80, seven delays 32, gates 130), against an aim of 150 that
the output pairs and latches alone nearly fill. Four designs of the mode path
failed on the way, each in the mode-flips bench (phases_flips, 108 clocks with two power-down
cycles, tt):

- Capture latches clocked by p1 and an update latch open in the 8 ns between the p2 fall's delay
  and the gap's end: the capture latches opened 21 ps before the update window closed, and 51 and
  5 modes changed a clock early under gear and under the trapezoid.
- The same with the capture latches on the gap delay of p1: no flip under gear (the window closed
  7.3 ns before they opened), 207 under the trapezoid, which stepped 10 ns across the 8 ns update
  window, so that no solved point saw it open.
- Update by master-slave pairs on one clock: within one time step the master opened while its
  slave was still open, and modes slipped a clock early (106 and 206 flips, then 289 and 6 with a
  slave clock that waited for the master's).
- With every latch window at least a gap long, storage nodes of a few fF still flipped within one
  step with their clocks and inputs at rest (289 flips under gear): a level of 1.8 V on 2 fF is a
  charge below the solver's charge tolerance (10 fC), so the error control accepted a step in
  which Newton had carried a latch to its other state. 5 fF on each storage node left 7 flips under
  gear and 2 under the trapezoid; 10 fF none under gear and 8 under the trapezoid, where an update
  latch that opened onto the output of a capture latch, which was also a node of that latch's
  loop, tipped it with its own charge; with the capture latch's output from an inverter outside
  its loop, one update latch still tipped under the trapezoid as it closed.

The design now: the capture latches are transparent from the rise of ck1s, which ends p1, to the
fall of p2n, which starts p2, and close 33 to 61 ns after the falling clock edge (phases_tran,
five corners), half a clock after the controller changed the modes; the update latches are transparent from 4 ns after p2
falls to the falling clock edge and close about 25 ns before the capture latches open. Both ends
of every window are edges of the loaded phase outputs, which a transient resolves. The capture
latch drives the update latch from an inverter outside its loop, the storage nodes carry 10 fF
(capture) and 20 fF (update), and the update window cannot open until the capture latches are
shut. The latency is that of the rising-edge capture, so the controller's timing table, the logic
bench and the model are unchanged, and flow/constraint.sdc sets the mode outputs' delays against
the falling edge.

Run time: one conversion of 0 V at tt, one thread, alone and one after the other on the same
machine (convert bench at 0 V outside CI): 802 s of CPU with the old phase generator (circuits of
commit 9eafdfb; 73750 accepted and 29419 rejected time points, 381797 iterations, code 36) and
695 s with the new one (72892, 28936 and 405761, code 36), 0.87 of it, against the bar of 0.6.
The time points did not fall: the slow stages were not what set the steps, and the saving is the
150 devices fewer. The profile that gave 0.67 had shortened the delays, so its phases also moved
(its code moved from 10777 to 10770). Beside the rest of CI the conversions cost less than that
ratio says: 662 to 805 s each in the clean-clone CI run of commit 91c4c6e against 953 to 1587 s in
the runs of commits ff62ec4 and 46cf22b, and the whole run took 44.6 min and 297 min of CPU on 8
cores, within the plan's 50 minutes but not its 200 min of CPU. conversion_time stays in
signoff/pending.

Supply current: an RC delay draws no static current; each delay's capacitor is charged and
discharged once a clock (25 to 50 fF, 0.04 to 0.09 uA each at 1 MHz) and its slow stage's channels
are long to bound the crowbar current. phases_tran at tt gives 8.46 uA converting with the bench's
27 loads of 250 fF, as before the rebuild (8.46 uA), so the macro's 137 of 140 uA are unchanged; at
ff_hot 10.82 uA converting and 2.31 uA powered down against 11.07 and 2.68 uA (phases_tran of each
design, schematic).

Ladder taps at wake-up
----------------------
The first phase after power-down pulled VCM from 0.9 V to 0.63 V, because the plates left floating
in power-down return their charge to the ladder taps, and the 45 kohm tap of a 5 uA string took
several microseconds to recover. The string now carries 20 uA (11 kohm at VCM). The start-up row is
still missed, so the floating plates are the next fix.

Drift of the held residue
-------------------------
W2' drifted by 21.6 mV over step 2 at tt, and by almost nothing at zero input. Floating sampling
caps leaking W1' into the held summing nodes were suspected, so the top plates now return to VCMI in
every phi1. The next run still showed 23 to 95 mV, so that was not the cause, and the drift stays
open in signoff/pending.

DAC plates joined in the non-overlap gap
----------------------------------------
The first repair of the step-2 kick joined the DAC's bottom plates P to N in the gap after phi2.
The hold bench showed no change: the top plates float in that gap, so they followed the bottom
plates, and the charge came back when the top plates returned to VCMI at the next phi1. The plates
were then joined at the start of phi1, with the top plates already at VCMI, and the residue switches
of step 2 closed about 25 ns later. In integ2_hold this brought W2' at the end of each step-2 phi1
within 0.1 to 0.9 mV of its held value. A whole conversion of +0.3 V at tt then read 11799 against
10752 ideal, while the same run with the residue switches back on phi1 read 10808; the cause was not
found within this work. The residue switches are on phi1 again, so the join now acts in step 1 and
the step-2 kick stands, open in signoff/pending. The first equalizer drive, long-channel pfets meant
to delay its rise, also never got its switch on within the 10 ns gap.

Second amplifier too slow for the step-2 load
---------------------------------------------
With the plates joined, the residue still met 6 pF a side from the common mode, about 1.1 pC at a
held W2' of 0.36 V. The 10 uA second amplifier recovered with a time constant near 130 ns and ended
phi1 10 mV short of the held value. It now has a 20 uA tail, ten source units a side and a 1 um input
pair, which loads the summing node less in the hold. With the plates joined ahead of the residue
switches the hold bench read 0.65 mV at tt; without the join it reads about 9 mV on the clocks
after D2 = -1 (see above).

Common-mode references off by 10 mV
-----------------------------------
The first replicas of the amplifiers' sinks had the right current per square in narrower devices
and set both output common modes 10 to 12 mV below VCM at every corner. The kit's low-Vt nfet model
is binned in width and length, and the narrow replicas sat in other bins. Each replica now lies in
its amplifier's bins (7.64/8.5 um against 21/8.5 um, 3.67/3.75 um against 4.4/3 um), and the common
modes sit within 1.3 mV of VCM at the three corners.

Start-up after the plates were tied
-----------------------------------
With phase 1 held in power-down and the replica references, the start-up row still missed: a
conversion of 0 V at tt (gear, default tolerance, schematic blocks around the extracted integ1) had
the first output common mode last within 5 mV of its clock-20 value 3.5 us after the reset clock,
and ff_hot the second, 1.5 us after it. The waveforms show two causes. At release VCM falls from
0.901 V to 0.736 V within half a microsecond, while the bias starts and both amplifiers' outputs are
still tied to VCM by their warm-up presets, and comes back over about 10 us (still 1.7 mV short
7.5 us after release); VCMI follows it. The second amplifier's output common mode sits at VCM late in
phi2 (0.899 V at 20.45 us) but 27 mV above it late in phi1 (0.927 V at 20.95 us), the phase that the
start-up row samples; the preset puts the outputs at VCM and the control at the replica's level,
which matches phi2, so the phi1 common mode starts 22 mV low at the reset clock and converges by
about 0.7 a clock. Neither is fixed yet (signoff/pending).

Conversions after the first in one run
--------------------------------------
A second transient in the same ngspice session found the controller's co-simulation frozen: the
Icarus process of d_cosim does not restart, so no reset or code followed. Every conversion is now
its own ngspice run in its own folder, started by benches/conv_run.py, which also lets each one start
from the power-down state with the floating nodes at the rails.

Mode flops of the phase generator flipped in long runs
------------------------------------------------------
In integ2_hold the phase generator's hold and step-2 flops dropped to 0 on a clock edge and came
back a clock later, so W2' integrated W1' or reset and jumped by 0.2 to 2 V. With 20 ns steps it
happened at six of the eight crossings of the crossings sweep and every clock from 16 us at 85 C,
1.7 V; with 2 ns steps it still happened at 1.7 V, -40 C. The master node fell from 1.7 V to 0.2 V
within one step of about 0.8 ns across the update edge while its D input and its keeper both stayed
at 1.7 V. The flips follow the integration method: after every edge the
flop nodes, the clock lines and the outputs of the plain trapezoid alternate in sign from one step
to the next (0.04 V, -0.03 V, 0.02 V, ...), the ringing of a trapezoid on nodes whose time constant
is far below the step, and inside a latch that ringing tipped the stored value. In the conversion
bench at ff_hot the same flips made W2' drift 87 mV through step 2 (residue input), which is where
the failed ff_hot codes of the conversion rows came from. Runs of the same decks:

- integ2_hold at tt, 1.7 V, -40 C: trapezoid flipped at 10.5, 19.5 and 23.5 us; a damped trapezoid
  (xmu 0.45) and gear held the modes through all 32 step-2 clocks, with hold errors of 9.1 and
  8.1 mV and drifts of 5.7 and 4.5 mV.
- conversion at the residue input, ff_hot: trapezoid, W2' drift 87 mV; xmu 0.45, the hold and
  step-2 flops dropped on every falling clock and W2' drifted 206 mV; gear, 2.9 mV.
- conversion at the residue input, tt: trapezoid 0.84 mV drift and code 106, gear 0.43 mV and 108
  (both with the truncation tolerance of 3 that had halved the trapezoid's run time).
- conversion at 0 V, tt, gear with that tolerance of 3: the hold and step-2 flops dropped on the
  falling clocks at 72 and 83 us, and W2' moved 180 mV; at ff_hot 245 mV.
- conversion at 0 V at the default tolerance: trapezoid at tt held (code 96, drift 0.0006 mV,
  812 s of CPU); gear at tt held (code 94, drift 0.15 mV, 1012 s); gear at ff_hot held (code 106,
  drift 2.4 mV, 982 s).

The conversion and hold benches now integrate with gear at the default truncation tolerance, which
costs about twice the CPU time of the trapezoid at a tolerance of 3. That the flops tip under
numerical ringing shows that their keepers hold the stored level weakly against a disturbance of a
step; whether a physical disturbance of that size exists in the macro was not shown. A flop with
clocked (tristate) feedback that does not fight its input, or a flop of the kit's standard-cell
library, is the design fix to try. Stronger keepers had been tried first and made the capture flops
take their input one clock late, since their clocks overlap by an inverter delay; they were not kept.

The flops are now static master-slave flops that make their own clock pair from one clock, with
clocked-inverter keepers at full strength that are off while the input gate is on. A first version
drove the slave gate straight from the master's storage node, and when the slave opened, its node
shared charge onto the master's inverter output, which tipped the master within one step: step 2
started a clock late. Each latch now drives the next through its own inverter. In a 21 us cut of the
hold bench under the plain trapezoid the old flops dropped the hold and step-2 modes at 15.5 us
(ss_cold) and 19.0 us (ff_hot), and the new ones held through both runs. Under gear at tt, 1.7 V,
-40 C neither the old nor the new flops flipped in the whole hold bench (hold error 7.74 and 7.66 mV),
so that earlier flip was not reproduced. The phase generator's timing moved by less than 0.5 ns
(phases_tran at the three corners), and conversions of 0.3 V gave 10779 at tt and 10781 at ff_hot
(10777 and 10780 before). The benches keep gear.

In the CI run of commit 6b3b54a the new flops failed in turn. In the whole hold bench under gear at
ff_hot the hold and step-2 flops both fell to 0 within 0.4 ns of the update edge at 36.5 us while their
inputs stayed at 1.9 V, and W2' integrated to -1.7 V. The solver stepped about 0.4 ns across that edge,
while the flop's own inverter delays are tens of picoseconds at ff_hot. The earlier flops had held in
the same bench under gear, and the new ones had held under the trapezoid where the earlier ones fell,
so neither flop is shown robust, and whether a physical circuit would flip was not shown. The
conversions and the model's short hold run at ff_hot were not affected in that run. It stands in
signoff/pending.

Model gain and the zero-input code
----------------------------------
The first model, with the MIM caps of the netlist, the reference at the DAC and the input at the
sampling caps, placed the codes at ±0.6 V 72 codes above the ideal at tt, while the transistor
codes less the zero-input code lay 68 codes below (+0.6 V) and 3 above (-0.6 V), and agree read
0.217 % FS. The transistors also put the zero-input code 32 codes above the line through the codes
at ±0.6 V. Two effects of the drawn first integrator were missing, both in its extracted netlist:

- Plain capacitors between the sampling top plates and the input and DAC plates (77 fF and 173 fF,
  p less n), beside the MIM devices, raise the input and DAC weights by 3.8 % and 4.3 %, so the
  gain falls by about 0.5 %.
- The dummy pair's plates coupled 3.9 fF more into the n top plate than into the p one (11.2 fF
  from the dummy plate that goes to REFP into topn against 3.3 fF into topp). On every clock with
  D = 0 that plate rises 0.45 V in phi2, while the top plates are joined to the summing nodes, and
  3.5 fC reach the integrator: an input offset that follows the number of zero decisions, largest
  at 0 V.

The model now reads both from the extracted netlist (capacitors between topp or topn and the
switched plates; the summing nodes are left out, since what a plate puts there in phi2 it takes back
in phi1). With them the model's codes at ±0.6 V less its zero-input code came within 15 codes of the
transistors' at tt (0.023 % FS), and its INL rose from 0.004 to 0.057 % FS, almost all of it the
zero-decision offset near 0 V.

The offset was a fault of the layout, not of the model. In channels c4 and c5 of the capacitor array
the dummy plates ran beside the top-plate tracks. Moving them behind vss tracks, away from topp and
topn, brought the difference down to 0.30 fF. Conversions of 0, 0.3 and 0.6 V with that layout then
gave codes 36, 10777 and 21512 at tt (94, 10813 and 21530 before), and the bow fell from 19 to
3 codes at ff_hot and stayed at 3 codes at tt and 4.5 at ss_cold; the model's INL at tt fell to
0.0075 % FS (single runs of the conversion and model benches outside CI). The CI run of commit
9a805a6 gave the same codes, an INL of 0.0066 to 0.0075 % FS at the three corners and an agreement
of 0.0047 % FS (3 codes) at tt.

Powered-down current at ff_hot
------------------------------
The conversions of the layout change above read 3.41 uA powered down at ff_hot, against 0.027 uA at
tt and 0.008 uA at ss_cold. The specification's 0.5 uA row holds at the typical corner only.

A powered-down deck of the whole macro (the conversion bench held in power-down, each block's supply
through its own 0 V source, every device's current saved) read 3.41 uA at ff_hot, 0.027 uA at tt and
0.008 uA at ss_cold, as the conversions did. No bias device carries current and every net that
power-down pulls to a rail is at its rail. The current is the subthreshold leakage of the off
pfet_01v8 devices at L = 0.15 in the static logic: the phase generator 2.2 uA, the quantizer 0.67 uA
and the DAC decoder in the drawn first integrator 0.50 uA at ff_hot. One such device of 1 um width
leaks 0.32 nA at tt and 48 nA at ff_hot with Vgs = 0 (the hvt pfet 76 pA at ff_hot). In a copy with
every pfet of the phase generator, comparator and quantizer made hvt, the macro drew 0.55 uA at ff_hot
and 4.2 nA at tt, almost all of it the DAC decoder, while the phase generator's edges slowed by 0.2 to
0.6 ns and its gap by 1.2 to 3.6 ns. That change was not kept, because the specification bounds this
current at tt only and the slower phase generator would need the conversions again. The datasheet
gives the figure at every corner.

Sink headroom at ss with low resistance
---------------------------------------
At ss with low R and C, 85 C, the sinks of both amplifiers keep 32.5 mV (OTA1) and 28.6 mV (OTA2)
over Vdsat against 50 mV in the crossings sweep, while their nmos cascodes keep more than 500 mV at
rest. The sinks' drain voltage is the lift of vbnc over vbn, 5 uA through two high-resistance poly
resistors of l=37, less the cascode's Vgs, so it falls with the resistors at their low corner. With
both resistors at l=42 the sinks kept 66.3 and 63.1 mV at the worst crossing, and at the corners of
the limits 94 to 148 mV, while ota1_gain_swing, ota2_pm and the other loop rows stayed met (single
runs of the loop benches outside CI). The change is not in the design yet, because the conversions
and CI of this design had started before it ran.

Latches at their balance point in power-down
--------------------------------------------
After the first amplifier grew, one conversion of -0.6 V at ff_hot read 186.6 uA powered down, against
3.4 uA in the other four. From the first time point the low comparator's output latch sat at its
balance point with 53 uA through each side, and the DAC-decision inverter after it drew 62 uA with its
input at mid-rail. The operating-point solve had found the latch's unstable solution, which nothing
disturbs while the strobe is held low in power-down; the same deck with a block's supply split off read
3.4 uA, since the solve then landed on one side. A physical latch leaves that point at once, so the
conversion bench now starts the comparators' output latches on one side, as it starts the other
floating nodes at a rail (it did the same for the slave latches of the old phase generator's capture
flops; the rebuilt one's capture latches are transparent in power-down and its update latches forced,
so none of its latches is left to the solve). The latches still hold whatever
state they power up in, which only moves the leakage at ff_hot by some 50 nA.

Start-up, third attempt
-----------------------
In power-down nothing drives the two common-mode reference nodes, which float at 0.90 V at tt
against 0.63 V when running. The feedback control nodes are preset to them, so at release the sinks'
gates sit high while vbp is still settling (1.5 us), and the sinks pull current out of VCM through
the warm-up presets: VCM falls 166 mV and is still 20 mV low at the reset clock. Clamping both
references to VSS in power-down overshot the other way (VCM rose to 0.989 V). Clamping them to REFN
through two small nfets cut the dip to 31, 15 and 42 mV and the margin to -0.46, -0.46 and -1.45 us,
but one clamp level cannot suit every corner, because the sinks' threshold moves with it, and the
ss_cold code moved by 5. The clamp was not kept; the row stands in signoff/pending.

Hold error, second and third attempts
-------------------------------------
After a clock with D2 = -1 the DAC plates pull W2' down by about 860 mV at the start of phi1; OTA2
slews about 8 uA into 6.2 pF for 250 ns and ends phi1 5 to 6 mV short. More OTA2 current (tail of
11 units, sources of 11.5) cut the settling error to 0.35 to 0.73 mV but cost 2 degrees of phase
margin at ff_hot (58.5 against 60). A smaller step (tail 10, sources 11) kept the margins and met
the error at tt (0.95 mV) but not at ss_cold (1.52 mV) or ff_hot (7.15 mV). The held value also
steps down by about 0.9 mV on each such clock; with abstol 1e-13, vntol 1e-7 and chgtol 1e-16 that
step falls to 0.07 to 0.11 mV at tt, so it is mostly the solver's absolute tolerance there, while at
ff_hot 1.2 mV a clock remains (switch leakage at 85 C is the suspect, not yet tested). Neither
change was kept; joining the DAC plates inside the first integrator is the fix still open.

First amplifier crossing and gain over the swing
------------------------------------------------
On the extracted integ1 the phi2 crossing of the first loop was 3.16 to 3.69 MHz against 4.3 MHz and
the amplifier's gain with the outputs 0.35 V either side of their common mode 64.8 to 67.1 dB against
70 dB (CI run of commit 9a805a6). The schematic's operating point (ota1_loop) showed two causes.

- The pmos cascodes ran out of drain voltage at the swing. vbpc from the weak bias diode sat at
  0.74 V at tt, so the fold node stood at 1.42 V, and with an output at 1.25 V the cascodes kept
  28 mV (tt), 24 mV (ss_cold) and 51 mV (ff_hot) over Vdsat, while the sources had 160 to 240 mV to
  spare. The bias diode went from l=4 to l=3 and the cascodes from w=6 to w=12, with the common-mode
  reference replicas following. Shorter diodes gave more gain but cost the second amplifier's phase
  margin, whose sources lose the same headroom: l=2.5 gave 59.4 deg at ff_hot, and l=2.75 gave
  58.7 deg at ff with low R and C, -40 C, 1.9 V in the crossings sweep.
- The input pair ran at gm/Id of 21 (moderate inversion) and 11 uA a side. The tail went from 9 to 13
  units (32.5 uA) and the sources from 10 to 12 units a side, so that each sink keeps the 5.5 units
  the common-mode replica assumes, and the pair went from w=80 l=3 to w=120 l=2 at the same area. A tail
  of 12 units left the sinks off that ratio and the saturation margin at ff_hot fell to 44.9 mV.

On the extracted integ1 (single runs of ota1_loop and ota2_loop at the three corners) the crossing
became 4.92, 5.97 and 4.71 MHz and the gain over the swing 71.9, 70.4 and 71.7 dB (tt, ss_cold,
ff_hot), while ota1_pm fell from 73.5 to 68.2 deg at ff_hot and ota2_pm to 63.2, 66.3 and 62.6 deg.
OTA1 draws 58.9 uA at tt (49.0 before, ota1_ac with the diode at l=2.75). In the crossings sweep
(schematic integ1, single run outside CI) the crossing reads 4.62 MHz or more at every point, while
the gain over the swing still falls to 53 to 54 dB at 1.7 V, 85 C. The tail now exceeds one side's sources, so a fully steered pair pulls
that fold node down and its cascode turns off until the pair returns; the conversions cover it. The
layout rows of the pair are now BAABBAABBAAB in both rows, since the complementary order crossed the
stubs of the next channel, and integ1 grew from 89030 to 93443 um2.

Controller clock tree in power-down
-----------------------------------
In the first runs of the stock flow the clock tree put about ten buffers on the ungated clock ahead
of the clock-gating cell, and they kept switching in power-down (about 1.1 uA). The flow's clock-tree
hook (flow/cts_roots.tcl) now builds the tree from the gate's output only, so the ungated clock
reaches the gate and the two synchroniser flops alone, and it stops the flow unless exactly one
library clock-gating cell is in the netlist.

Noise above the stretch row
---------------------------
The model's noise estimate is 61 to 83 uV at the three corners (CI run of commit 9a805a6), against
a stretch row of 40 uV and a plan of 25 uV. kT/C of the sampling caps gives 23 uV; the rest is the
first amplifier. Its sampled output noise in phi2, from .noise of the loop bench's circuit integrated
from 10 Hz to 10 GHz, is 100 to 135 uV, four times the plan's figure, and the input sees it through
Ci1/Cs1 = 4. Flicker noise below the conversion rate is counted in full, which is pessimistic for a
converter that resets every conversion. The row is a stretch row and is printed as it reads.

Layout of the first integrator
------------------------------
- The kit's pfet generator draws its own n-well 0.31 um below the diffusion, and the row well was
  drawn only 0.3 um below, so 10 nm slivers between neighbouring gates broke nwell.2a 41 times. The
  row well now reaches 0.5 um beyond the devices.
- Tracks 1.0 um from the MIM bottom plates broke capm.11 in Magic and capm.2b_a in KLayout. Channels
  beside capacitor rows now start 1.8 um from the plate edge.
- The 16 um pfets of the four-unit switches had an n-tap only above them, and the latch-up rule
  found p-diffusion more than 15 um from a tap. Every switch row has an n-tap between its nfets and
  pfets.
- Two stubs of one net from facing rows ended 30 nm apart, which both decks flagged as metal-2
  spacing. Such stubs are joined and share one via.
- The first track order ran sump beside sumn (123 fF between them) and put 19 fF from the p-side DAC
  plate into sumn against 0.4 fF into sump. Supplies now run between them; the coupling is 22 fF
  and balanced.

Bench failures
--------------
- The loop-gain benches first found no crossing: the common-mode servo that sets their operating
  point had the wrong sign and drove the outputs to the rail. The servo now raises VCMREF when the
  output common mode is high.
- The first one-conversion run read no code, because the deck used v(vdd) without saving it. The
  conversion benches save v(vdd).
- The offset bench failed on ``meas ... find v(w1p,w1n)``, which ngspice does not take; it measures a
  vector made with let.
- Helper subcircuit parameters named ln and lp broke the phase generator's device lines, since ln is
  ngspice's natural logarithm. They are named nlength and plength.
- In the controller's Icarus bench, pd started high at its declaration and gave no edge, so the
  reset never fired; the bench raises pd at 1 ns. This Icarus build's ``$isunknown`` reported known
  concatenations as unknown, so the bench compares an XOR reduction with 1'bx.
- An edit of the ladder removed its wiring loads and its ``.ends`` with the reference tap, and the
  next run stopped on the missing end line. Both were restored.
- The hold bench first started with power-down low, so the phase generator's mode flops began in
  arbitrary states and phase 1 of step 2 ran from the start. It now starts powered down.
- The hold bench first read W2' a fixed 0.5 us after the residue switches closed. Once they closed
  25 ns later, that instant fell after phi1 and gave errors of 60 mV that were not there. It reads
  W2' 2 ns before the early phase falls.
- In the loop-gain benches, vectors made with let after an analysis vanished at the next one, since
  let writes to the current plot; they are made before the first analysis. ngspice's min() of a
  single vector returns nothing, so the benches nest two-argument min().
- The model's noise run first asked ngspice for a summary per device (a points-per-summary of 1), and
  onoise_total was not in the plot it read. The run now reads the integrated plot that follows each
  noise analysis.
- Two single-bench runs of one configuration's bench, started together, shared one run folder, and
  signoff refused the second. Runs side by side each get their own ``--out`` folder.
- The model first took the held-residue step from every step-2 clock of its short hold run. At ff_hot
  the mode flops tipped at 19.0 us, the held value jumped 450 mV, and the model's INL read 0.037 %
  FS. The model now reads the clocks before a step-1 phase returns or the held value jumps by more
  than 50 mV, and prints how many it read and whether a flip ended them.
- The model's short hold run replaced everything from the hold bench's save line to its end, and with
  it the bench's gear option, so it integrated with the plain trapezoid; that is where its mode flops
  tipped at ss_cold and ff_hot. It now replaces the save line and the control block only. With gear
  (single model runs at ss_cold and ff_hot) it read all ten step-2 clocks with no flip, and the INL read
  0.0077 and 0.0076 % FS.
- The quantizer bench had kept an eight-net ladder instance after the ladder lost its common-mode
  reference pin, so ngspice refused the deck and, since no row read it, no run failed. Run again, it
  gave 46 wrong decisions at ff_hot: with the trapezoid at a 1 ns step the comparator's latch nodes
  rang from step to step through a decision that takes about 1 ns there, and decisions came out
  reversed or with both outputs low. With gear at a 0.2 ns step it gives thresholds of ±0.48 to
  ±0.52 and no wrong decision at the three corners, and the row quantizer_decisions now reads it.
- The planted circuit fault first made the second amplifier's pmos cascodes regular-vt. Once the
  cascode bias rose with the first amplifier's second attempt, the faulty amplifier had no operating
  point at tt and failed the loop bench's own check that the defined summing nodes reach it at
  ss_cold, so its rows gave errors rather than failing values, and signoff did not count the fault as
  caught (CI run of 6b3b54a). The fault now draws those cascodes at l=0.35; the loop gain then falls to
  44.2 dB at ff_hot against 45.9 dB, while the bench runs cleanly.
