Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that is now
in the design or bench.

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
step and keep the default tolerances. One conversion now takes about 12 min at tt, three times the
plan's budget.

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
