Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading of the plan and the
specification. Each finding below was worked through as a concrete case and the plan was changed
where the case held. No requirement was eased. The last column names the bench, row or run that
covers each finding, and whether that coverage exists yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the letter's unity input gain with Vref = 0.9 V the second state reaches 2 to 3.5 inside
       ±0.8 V, the held residue exceeds 1 above about 0.5 V and step 2 saturates (INL 0.10% FS).
       The bow inputs 0 and ±2/3 Vref are period-3 limit cycles and hide it.
     - high
     - Input gain 1/2 (Cdac1 = 2 Cs1), W2' = (2/3) W2 (Cs2/Ci2 = 4/3), step 2 samples W2' on Cs1
       and Cdac1 together, quantizer weights 1:8:3 and 0:4:3.
     - conv prints the peak W2' of its conversions (run). The model's peak states over ±0.9 V and
       its inl row are not built yet and stand in signoff/pending.
   * - 2
     - About 57 flops clocked at 1 MHz in power-down draw 1.3 to 1.8 uA against 0.5 uA for the
       macro, and conv cannot see the controller's current.
     - high
     - A clock-gating cell stops every controller flop but the two synchroniser flops in
       power-down, and PD gates CLK at the input of the phase generator.
     - The clock gate is in the controller and the phase generator (built). The flow bench with
       the rows idd_active_logic and idd_pd_logic and the two supply goals is not built yet
       (signoff/pending).
   * - 3
     - The zero DAC level draws no reference charge, so the reference charge follows the signal and
       bows the transfer by about 1e-5 % FS per ohm of reference source resistance.
     - medium
     - A dummy pair equal to Cdac1, top plates joined, takes the reference charge on every D = 0
       clock.
     - dac_tran prints the reference charge per clock for D = +1, 0 and -1 (run). The make target
       with 1 kohm and 2 kohm reference leads is not built yet (signoff/pending).
   * - 4
     - RST, HOLD or STEP2 one clock early or late at clocks 64 to 66 costs up to 0.025% FS and can
       pass every row.
     - medium
     - Mode signals are re-timed in the phase generator so that none changes inside a phase.
     - conv prints W2' drift over step 2 and W1' at the first phi1 of clocks 1 and 66 (run). The
       logic bench against the model's timing table and the planted HOLD fault are not built yet
       (signoff/pending).
   * - 5
     - After power-down the integrator nodes and CMFB caps hold any charge, and the first
       conversion after wake-up starts with the wrong common mode.
     - medium
     - In power-down and warm-up the amplifier inputs are tied to VCMI and the CMFB caps are
       preset; the presets are released at the reset clock.
     - Every conversion of conv is the first after release, and conv prints start_us and
       settle_margin_us (run). The variant with floating nodes at the rails and release 1 ns
       before a rising clock at ff_hot is not built yet (signoff/pending).
   * - 6
     - The amplifier offset is referred to the input by about 3.3, not 2, so 0.8 mV of amplifier
       sigma gives 7.9 mV at 3 sigma.
     - medium
     - Amplifier offset sigma of at most 0.5 mV, from the kit's mismatch slopes.
     - integ1_offset, 30 samples at each corner (run).
   * - 7
     - About 4.3 minutes a conversion on one thread puts the corners near the 30-minute aim if
       they run one after another.
     - low
     - Corners run in parallel, only the needed nodes are saved, one conversion is timed first.
     - The README states the measured time of one conversion and of the CI run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With unity scaling an input of 0.8 V drives W2 to 2.0 at clock 10 and at clock 65, so step
       2 saturates and the code is 32 codes low, a loss a model without clipping never shows.
     - high
     - Already handled by the scaling of the first review: the ideal equations now keep
       |W2| at or below 0.98 over ±0.9 V. Transistor conversions at ±0.8 V and output clipping in
       the model are still owed.
     - conv's peak W2' (run, but only up to 0.6 V). The ±0.8 V conversions and the model are in
       signoff/pending.
   * - 2
     - The inputs 0, 0.3 and ±0.6 V leave a zero residue, so a dead or sign-swapped step 2 passes
       every whole-circuit row.
     - high
     - conv adds a conversion at 0.36 mV, where the first step gives S1 = 0 and the code comes
       from the second step alone (ideally 12.9 codes), and holds its difference from the
       zero-input code to 10 to 16 codes.
     - Row residue_step of the project's configuration, on conv (run).
   * - 3
     - All rows sit in one configuration of kind models, so the drawn first integrator would never
       be checked in DRC and LVS or simulated after extraction.
     - high
     - A configuration of kind analog for integ1 with its own limits, holding ota1_pm and
       ota1_cm_pm on the extracted netlist, once integ1 is drawn.
     - Not built yet, since integ1 has no layout (signoff/pending).
