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

The layout is 309.6 um by 285.1 um (0.088 mm2; integ1.area_um2 = 88286 in the integ1 sign-off of the CI run of commit 2747884): transistor rows on the left, the common-centroid
array of 1 pF units on the right (Ci1, Cs1, Cdac1 and the DAC's dummy pair for both sides in a 6 by 6
core inside a ring of 28 grounded dummies), with the common-mode feedback caps below it. The picture
is made by layout/png.py (`make png`) from the GDS that `make layout` builds.

## Results

Figures from the CI run of commit 2747884 (`.ci/run` on a clean clone); each cell is the worst of
that corner's runs (at the crossings for the rows with ranges). "extracted integ1" means the bench
simulated the extracted first integrator with the other blocks as schematics. integ1_offset reads
"no value" because its figure comes from a sampled run that the table's reader does not parse; the
row itself passed. The hold ranges at tt read 111 mV from a run in which the mode flops flipped
(see doc/design_failures.rst); those rows stand in signoff/pending.

<!-- results: written by doc/results.py from the run folders; do not edit by hand -->
iadc (signoff/iadc.toml), verdict OPEN:

| row | limit | source | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|---|
| residue_step | 10 to 16 codes | extracted integ1 | 13 | 12 | 13 | pass |
| function_range | at most 1 % FS | extracted integ1 | 0.1628 | 0.1814 | 0.1659 | pass |
| w2_swing | at most 0.7 V | extracted integ1 | 0.5276 | 0.5161 | 0.5419 | pass |
| bow_reference_leads | at most 0.03 % FS | extracted integ1 | 0.01473 |  |  | pass |
| hold_error | at most 1 mV | extracted integ1 | 9.236 | 11 | 9.081 | fail |
| hold_drift | at most 1 mV | extracted integ1 | 4.314 | 3.51 | 5.259 | fail |
| hold_error_ranges (1.7 to 1.9 V, -40 to 85 C) | at most 1 mV | extracted integ1 | 111.1 | 16.23 | 9.344 | fail |
| hold_drift_ranges (1.7 to 1.9 V, -40 to 85 C) | at most 1 mV | extracted integ1 | 108.6 | 3.51 | 6.038 | fail |
| ota1_saturation | at least 50 mV | extracted integ1 | 109.3 | 134.7 | 57.82 | pass |
| ota1_loop_gain | at least 64.8 dB | extracted integ1 | 71.04 | 72.1 | 67.52 | pass |
| ota1_crossing | at least 4.3 MHz | extracted integ1 | 3.278 | 3.685 | 3.157 | fail |
| ota1_gain_swing | at least 70 dB | extracted integ1 | 66.31 | 64.76 | 67.06 | fail |
| ota2_saturation | at least 50 mV | extracted integ1 | 109.8 | 131.5 | 56.54 | pass |
| ota2_loop_gain | at least 45.9 dB | extracted integ1 | 61.71 | 63.08 | 58.53 | pass |
| ota2_gain | at least 55 dB | extracted integ1 | 75.78 | 76.65 | 72.13 | pass |
| ota2_crossing | at least 1.9 MHz | extracted integ1 | 2.603 | 2.936 | 2.426 | pass |
| ota1_saturation_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 50 mV | extracted integ1 | 90.6 | 118.1 | 57.82 | pass |
| ota1_loop_gain_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 64.8 dB | extracted integ1 | 67.43 | 68.77 | 65.12 | pass |
| ota1_crossing_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 4.3 MHz | extracted integ1 | 2.875 | 2.628 | 3.157 | fail |
| ota1_gain_swing_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 70 dB | extracted integ1 | 51.47 | 51.67 | 51.08 | fail |
| ota2_saturation_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 50 mV | extracted integ1 | 88.76 | 115.6 | 56.54 | pass |
| ota2_loop_gain_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 45.9 dB | extracted integ1 | 58.08 | 59.76 | 55.59 | pass |
| ota2_gain_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 55 dB | extracted integ1 | 72.32 | 73.5 | 70.1 | pass |
| ota2_crossing_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 1.9 MHz | extracted integ1 | 2.318 | 2.208 | 2.426 | pass |
| ota1_pm_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 60 deg | extracted integ1 | 74.56 | 75.91 | 73.26 | pass |
| ota1_cm_pm_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 45 deg | extracted integ1 | 87.75 | 88.18 | 87.39 | pass |
| ota2_pm_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 60 deg | extracted integ1 | 65.7 | 67 | 64.52 | pass |
| ota2_cm_pm_ranges (1.7 to 1.9 V, -40 to 85 C) | at least 45 deg | extracted integ1 | 86.7 | 86.29 | 86.79 | pass |
| bow | at most 0.03 % FS | extracted integ1 | 0.00155 | 0.0007751 | 0.02945 | pass |
| bow_typical | at most 0.015 % FS | extracted integ1 | 0.00155 |  |  | pass |
| wake | at most 5 us | extracted integ1 | 3.01 | 3.013 | 3.009 | pass |
| ota1_pm | at least 60 deg | extracted integ1 | 74.72 | 77.91 | 73.54 | pass |
| integ1_offset | -6 to 6 mV | extracted integ1 | no value | no value | no value | pass |
| inl | at most 0.03 % FS | none | not built | not built | not built | fail |
| idd_active | at most 140 uA | extracted integ1 | 123.3 |  |  | pass |
| idd_pd | at most 0.5 uA | extracted integ1 | 0.02693 |  |  | pass |
| idd_active_logic | at most 140 uA | none | not built | not built | not built | fail |
| idd_pd_logic | at most 0.5 uA | none | not built | not built | not built | fail |
| noise | at most 40 uV | none | not built | not built | not built | not judged |
| sqnr | at least 98 dB | none | not built | not built | not built | not judged |
| function_typical | at most 0.5 % FS | extracted integ1 | 0.1504 |  |  | pass |
| function | at most 1 % FS | extracted integ1 | 0.1504 | 0.1535 | 0.1643 | pass |
| ota1_cm_pm | at least 45 deg | extracted integ1 | 87.91 | 89.51 | 87.55 | pass |
| ota2_pm | at least 60 deg | extracted integ1 | 65.81 | 70.25 | 64.52 | pass |
| ota2_cm_pm | at least 45 deg | extracted integ1 | 87.26 | 86.29 | 87.47 | pass |
| startup | at least 0 us | extracted integ1 | -4.464 | -5.457 | -1.47 | fail |
| agree | at most 0.05 % FS | none | not built | not built | not built | fail |
| logic_bench | at most 0 | none | not built | not built | not built | fail |
| logic_reset | at most 0 | none | not built | not built | not built | fail |
| flow_violations | at most 0 | none | not built | not built | not built | fail |
| flow_setup | at least 0 ns | none | not built | not built | not built | fail |
| flow_hold | at least 0 ns | none | not built | not built | not built | fail |

integ1 (signoff/integ1.toml), verdict PASS:

| row | limit | source | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|---|
| ota1_saturation | at least 50 mV | extracted integ1 | 109.3 | 134.7 | 57.82 | pass |
| ota1_loop_gain | at least 64.8 dB | extracted integ1 | 71.04 | 72.1 | 67.52 | pass |
| ota1_pm | at least 60 deg | extracted integ1 | 74.72 | 77.91 | 73.54 | pass |

crossings (signoff/crossings.toml), verdict OPEN:

| row | limit | source | ss_lowrc | ff_highrc | verdict |
|---|---|---|---|---|---|
| ota1_pm (1.7 to 1.9 V, -40 to 85 C) | at least 60 deg | schematic | 73.56 | 74.7 | pass |
| ota1_cm_pm (1.7 to 1.9 V, -40 to 85 C) | at least 45 deg | schematic | 87.52 | 86.96 | pass |
| ota1_sat (1.7 to 1.9 V, -40 to 85 C) | at least 50 mV | schematic | 32.39 | 150.2 | fail |
| ota1_gain (1.7 to 1.9 V, -40 to 85 C) | at least 64.8 dB | schematic | 64.28 | 69.36 | fail |
| ota2_pm (1.7 to 1.9 V, -40 to 85 C) | at least 60 deg | schematic | 65.39 | 64.4 | pass |
| ota2_cm_pm (1.7 to 1.9 V, -40 to 85 C) | at least 45 deg | schematic | 86.91 | 85.82 | pass |
| ota2_sat (1.7 to 1.9 V, -40 to 85 C) | at least 50 mV | schematic | 28.63 | 149.3 | fail |
| ota2_gain (1.7 to 1.9 V, -40 to 85 C) | at least 45.9 dB | schematic | 54.77 | 59.07 | pass |
| hold_error (1.7 to 1.9 V, -40 to 85 C) | at most 1 mV | schematic | 7.687 | 21.52 | error |
| hold_drift (1.7 to 1.9 V, -40 to 85 C) | at most 1 mV | schematic | 5.895 | 15.63 | error |
| comparator_delay_1mv (1.7 to 1.9 V, -40 to 85 C) | at most 10 ns | schematic | 4.11 | 2.742 | pass |
| comparator_delay_10mv (1.7 to 1.9 V, -40 to 85 C) | at most 10 ns | schematic | 3.778 | 2.475 | pass |
| bias_current (1.7 to 1.9 V, -40 to 85 C) | 15.75 to 19.25 uA | schematic | 17.1 | 17.09 | pass |
| bias_start (1.7 to 1.9 V, -40 to 85 C) | at least 2.5 uA | schematic | 6.83 | 6.309 | pass |
| bias_settle (1.7 to 1.9 V, -40 to 85 C) | at most 3 us | schematic | 2.594 | 2.25 | pass |
| ladder_taps (1.7 to 1.9 V, -40 to 85 C) | at most 1000 uV | schematic | 0.04862 | 0.206 | pass |
| ladder_threshold_step (1.7 to 1.9 V, -40 to 85 C) | at most 1 mV | schematic | 0.3264 | 0.4086 | pass |
| ladder_threshold_shift (1.7 to 1.9 V, -40 to 85 C) | -1 to 1 mV | schematic | -0.3241 | -0.3941 | pass |
| phases_gap (1.7 to 1.9 V, -40 to 85 C) | at least 2 ns | schematic | 10.35 | 8.03 | pass |
| phases_early (1.7 to 1.9 V, -40 to 85 C) | at least 2 ns | schematic | 3.526 | 2.82 | pass |
| phases_edge (1.7 to 1.9 V, -40 to 85 C) | at most 2 ns | schematic | 1.5 | 1.543 | pass |
| phases_mode_after_p2 (1.7 to 1.9 V, -40 to 85 C) | at least 0 ns | schematic | 3.831 | 2.843 | pass |
| phases_mode_before_p1 (1.7 to 1.9 V, -40 to 85 C) | at least 0 ns | schematic | 6.459 | 5.222 | pass |
| phases_mode_edges (1.7 to 1.9 V, -40 to 85 C) | at least 1 | schematic | 1 | 1 | pass |
| phases_modes (1.7 to 1.9 V, -40 to 85 C) | at least 1 | schematic | 1 | 1 | pass |
| phases_power_down (1.7 to 1.9 V, -40 to 85 C) | at least 1 | schematic | 1 | 1 | pass |
| phases_release (1.7 to 1.9 V, -40 to 85 C) | at least 1 | schematic | 1 | 1 | pass |
| tgate_ron (1.7 to 1.9 V, -40 to 85 C) | at most 4400 ohm | schematic | 3619 | 1085 | pass |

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

Run the tests, then `signoff run` on each configuration in signoff/ (the first integrator's and the
whole macro's), and print signoff/pending, the list of what is not met or not built yet:

    make test

The short benches at the crossings of the supply and temperature ranges (each corner's passives,
and the passives at the other end from the transistors) are a sweep outside CI, as the
specification's sign-off section asks: `make crossings` runs sweeps/crossings.toml, and its last
run is recorded below. The conversions too long for CI, at the ends of the range (±0.8 V) and with
1 kohm reference leads, are the sweep sweeps/conversions.toml, run by `make sweeps` and recorded
below too.

`make layout` builds build/gds/integ1.gds, which `make test` needs before `signoff run` because
signoff builds nothing. `make results` writes the results table below from the run folders of the
last `make test`.

Every conversion is its own one-thread ngspice run, started by benches/conv_run.py in its own folder,
because the controller's co-simulation does not restart on a second transient in one session; a
bench runs four of its conversions side by side at a time. Each starts powered down with the nodes that still float
there at a rail and releases power-down 1 ns before a rising clock edge. The shared bench conditions
(sources and their impedances, clock, controller bridges) are in benches/macro_conditions.inc.

Run time: one conversion of 0 V at tt took 1012 s of CPU time on one thread (gear integration at
the default truncation tolerance, with the extracted integ1; measured with /usr/bin/time while two
other conversions ran beside it), against 6 min. The trapezoid took 812 s but flips the phase
generator's mode flops (doc/design_failures.rst, "Mode flops of the phase generator flipped in long
runs"). A bench of four conversions therefore runs over 30 min at a corner; both figures stand in
signoff/pending. `.ci/run` on a clean clone of commit 2747884 took 6831 s (114 min) on 8 cores with the
three configurations side by side, against the aim of an hour; the 27 conversions are most of it.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | block subcircuits; integ1, integ2 and modulator are the levels above the leaf cells |
| layout/ | the first integrator's Magic script and the script of its picture |
| rtl/ | controller: synchroniser, clock gate, sequencer, accumulators and combiner |
| benches/ | ngspice decks, the bench conditions of the whole macro, and the conversion runner with its measurement |
| signoff/ | configuration, the locked limits and the pending list |
| sweeps/ | the configuration of the sweep at the crossings of the supply and temperature ranges, run outside CI |
| tests/ | unit tests of the measurement and the conversion runner, the controller's Icarus self-check, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review and design failures |
