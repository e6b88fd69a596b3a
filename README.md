# Two-step incremental ADC macro

A 16-bit-class incremental converter for bridge sensors on SKY130 at 1.8 V. A conversion takes 98
clocks of a 1 MHz clock: one reset clock, 64 clocks of a feed-forward second-order loop, one transfer
clock, and 32 clocks in which the first integrator requantizes the residue held by the second as a
first-order loop. The two accumulations combine as CODE = 32 S1 + S2 into an 18-bit two's-complement
code of 27.9 uV, so the input of ±0.9 V differential (Vref = 0.9 V) spans ±32256 codes. The loop
follows the two-step technique of "A Two-Step Incremental Analog-to-Digital Converter" (C.-H. Chen
et al., section "The proposed two-step incremental ADC"), with an input gain of 1/2 and a residue
path scaled so that no state overloads over the input range.

```
            CLK  PD                                  controller (rtl/, SystemVerilog)
             |   |                     rst/hold/step2/pre (next clock)   ^ DH DL   | CODE, READY
             v   v                                   |                   |         v
          +---------+  phases, modes  +--------------+-------------------+------+
 IBIAS -->|  bias   |---------------->|  phases: non-overlap, re-timed modes    |
          +---------+                 +-----------------------------------------+
 REFP --->| ladder  |  VCM VCMI VCMREF THP THN
 REFN --->+---------+
               |
 INP ----+-> integ1 ------ W1' ------> integ2 ------ W2' --+
 INN ----+   ota1, cmfb1, Cs1, Cdac1    ota2, cmfb, Cs2,    |
         |   (dac with dummy pair),     Ci2, hold           |
         |   Ci1, input multiplexer  <---- W2' in step 2 ---+
         |        ^                         |
         |        | D                       |
         +---> quantizer: 1:8:3 (step 1), 0:4:3 (step 2), two StrongARM comparators --> DH DL
```

The whole circuit is hand-written SPICE in spice/, one block a file, from the kit's 1.8 V MOSFETs,
cap_mim_m3_1 capacitors and res_high_po resistors. The first integrator (integ1 with its amplifier,
common-mode loop, DAC and switches) is drawn by layout/integ1.tcl from the kit's device generators in
Magic, and every bench simulates its extracted netlist; the other blocks are simulated from their
schematics with estimated wire loads. In the benches the controller runs inside ngspice through
d_cosim with Icarus Verilog, and its outputs enter the analog blocks through transistor gates.

![integ1 layout](doc/integ1_layout.png)

The layout is 309.6 um by 285.1 um (0.088 mm2): transistor rows on the left, the common-centroid
array of 1 pF units on the right (Ci1, Cs1, Cdac1 and the DAC's dummy pair for both sides in a 6 by 6
core inside a ring of 28 grounded dummies), with the common-mode feedback caps below it. The picture
is made by layout/png.py (`make png`) from the GDS that `make layout` builds.

## Results

<!-- results: written by doc/results.py from the run folders; do not edit by hand -->
<!-- end of results -->

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, ±0.9 V, linear to ±0.8 V |
| REFP, REFN | in | reference, 1.35 V and 0.45 V; the ladder draws 20 uA between them at all times |
| IBIAS | in | 5 uA bias current into the pin; dumped to VSS while powered down |
| CLK | in | 1 MHz clock, high for sampling |
| PD | in | power-down, high; the first conversion after release is valid |
| CODE[17:0], READY | out | code of the last conversion, two's complement, and its flag |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Using it

`signoff` is a tool this project needs: it runs the benches at the corners of the specification and
judges every figure. A run is signed off only when its last line reads SIGNOFF PASS. Its other
verdicts (OPEN, FAIL) are not a sign-off. The machine also needs ngspice with its d_cosim and
Icarus bridge, Icarus Verilog, make and Python 3; pytest is installed from PyPI by the set-up
target.

Run one conversion of +0.3 V at the typical corner, the first after a long power-down (this also
builds the controller):

    make convert

Run the tests, then `signoff run` on each configuration in signoff/: the first integrator's, the
whole macro's, and the crossings of the supply and temperature ranges with the passives at the
other end from the transistors (signoff/crossings.toml):

    make test

`make layout` builds build/gds/integ1.gds, which `make test` needs before `signoff run` because
signoff builds nothing. `make results` writes the results table below from the run folders of the
last `make test`.

Every conversion is its own one-thread ngspice run, started by benches/conv_run.py in its own folder,
because the controller's co-simulation does not restart on a second transient in one session; a
bench runs two of its conversions side by side at a time. Each starts powered down with the nodes that still float
there at a rail and releases power-down 1 ns before a rising clock edge. The shared bench conditions
(sources and their impedances, clock, controller bridges) are in benches/macro_conditions.inc.

Run time: one conversion of 0 V at tt took 1012 s of CPU time on one thread (gear integration at
the default truncation tolerance, with the extracted integ1; measured with /usr/bin/time while two
other conversions ran beside it), against 6 min. The trapezoid took 812 s but flips the phase
generator's mode flops (doc/design_failures.rst, "Mode flops of the phase generator flipped in long
runs"). A bench of four conversions therefore runs over 30 min at a corner; both figures stand in
signoff/pending. CI_TIME_PLACEHOLDER

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | block subcircuits; integ1, integ2 and modulator are the levels above the leaf cells |
| layout/ | the first integrator's Magic script and the script of its picture |
| rtl/ | controller: synchroniser, clock gate, sequencer, accumulators and combiner |
| benches/ | ngspice decks, the bench conditions of the whole macro, and the conversion runner with its measurement |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement and the conversion runner, the controller's Icarus self-check, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review and design failures |
