Design review
=============

The plan was reviewed before any circuit existed, again by a second reading of the plan and the
specification, and the first whole-circuit cut was reviewed from its netlists and waveforms. Each finding below was worked through as a concrete case and the plan was changed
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
     - conv prints the peak W2' of its conversions (run). The model bench prints the peak
       |W1'|, |W2'| and |X| over ±0.9 V with ±6 mV of input offset at every corner, and holds its
       endpoint INL over ±0.8 V to the inl row (run).
   * - 2
     - About 57 flops clocked at 1 MHz in power-down draw 1.3 to 1.8 uA against 0.5 uA for the
       macro, and conv cannot see the controller's current.
     - high
     - A clock-gating cell stops every controller flop but the two synchroniser flops in
       power-down, and PD gates CLK at the input of the phase generator.
     - The clock gate is in the controller and the phase generator. The flow bench reports the
       routed controller's current converting and powered down (rows idd_active_logic and
       idd_pd_logic), and the two supply goals add them to conv's currents (run).
   * - 3
     - The zero DAC level draws no reference charge, so the reference charge follows the signal and
       bows the transfer by about 1e-5 % FS per ohm of reference source resistance.
     - medium
     - A dummy pair equal to Cdac1, top plates joined, takes the reference charge on every D = 0
       clock.
     - dac_tran prints the reference charge per clock for D = +1, 0 and -1 (run). The bench conv_rref
       converts 0, 0.3 and 0.6 V with 1 kohm in each reference lead, and the row
       bow_reference_leads holds its bow to the bow limit at tt; it is part of the conversion sweep
       outside CI (sweeps/conversions.toml, ``make sweeps``). The 2 kohm case is not run.
   * - 4
     - RST, HOLD or STEP2 one clock early or late at clocks 64 to 66 costs up to 0.025% FS and can
       pass every row.
     - medium
     - Mode signals are re-timed in the phase generator so that none changes inside a phase.
     - conv prints W2' drift over step 2 and W1' at the first phi1 of clocks 1 and 66 (run). The
       logic bench checks the controller's mode outputs before every rising edge against the
       model's timing table over 304 conversions (row logic_bench), and the planted fault
       fault_logic (HOLD one clock late) fails it with one miss a conversion.
   * - 5
     - After power-down the integrator nodes and CMFB caps hold any charge, and the first
       conversion after wake-up starts with the wrong common mode.
     - medium
     - In power-down and warm-up the amplifier inputs are tied to VCMI and the CMFB caps are
       preset; the presets are released at the reset clock.
     - Every conversion of conv is its own run from power-down with the nodes that still float
       there at the rails, released 1 ns before a rising clock, at every corner; the rows wake,
       startup and bow hold those conversions.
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
     - conv_range of the conversion sweep outside CI (sweeps/conversions.toml, ``make sweeps``)
       converts ±0.8 V; its rows function_range and w2_swing hold those codes and the peak W2',
       and its last run is recorded in the README. The model clips each integrator's output
       where its loop gain, measured on the loop benches at 0, ±0.35, ±0.45 and ±0.55 V a side,
       falls to 0 dB, and uses that gain between those levels for the leakage (model bench).
   * - 2
     - The inputs 0, 0.3 and ±0.6 V leave a zero residue, so a dead or sign-swapped step 2 passes
       every whole-circuit row.
     - high
     - conv adds a conversion at 0.36 mV, where the first step gives S1 = 0 and the code comes
       from the second step alone (ideally 12.9 codes), and holds its difference from the
       zero-input code to 10 to 16 codes.
     - Row residue_step of the project's configuration, on conv.
   * - 3
     - All rows sit in one configuration of kind models, so the drawn first integrator would never
       be checked in DRC and LVS or simulated after extraction.
     - high
     - A configuration of kind analog for integ1 with its own limits, holding ota1_pm and
       ota1_cm_pm on the extracted netlist, once integ1 is drawn.
     - signoff/integ1.toml, kind analog: DRC, LVS and ota1_pm, ota1_cm_pm, ota1_saturation and
       ota1_loop_gain on the extracted integ1 at every corner, with the planted layout fault.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the loop-gain benches the summing nodes and CMC had no DC path, so leakage set the
       operating point: at ff_hot OTA1's inputs sat at 0.35 V with its tail at 2.5 mV, the loop
       gain was 15 to 30 dB and the bench still read 85.8 degrees of margin.
     - high
     - The benches define those nodes as the switched circuit does (each summing node at the
       opposite output through a 1e12 H inductor, CMC at the switched-capacitor equilibrium),
       check that the definitions reach the amplifier, and print each device group's
       Vds - Vdsat from inner node voltages and kit replicas, the DC loop gain and the crossing
       beside every margin. VCMREF comes from the cmref block.
     - Rows ota1_saturation, ota1_loop_gain, ota1_crossing, ota1_gain_swing and the ota2 rows,
       each also at the ends of the supply and temperature ranges, on ota1_loop and ota2_loop;
       the planted fault fault_circuit (OTA2 cascodes at l=0.35) fails ota2_loop_gain.
   * - R2
     - In step 2 the DAC plates came from REFP or REFN and met W2' at the next phi1, about
       1.8 pC a side into OTA2; W2' ended phi1 27 to 60 mV from its held value and the held
       value stepped by 1 to 2 mV on such clocks.
     - high
     - OTA2 has twice the current and a 1 um input pair, which removed the drift of the held
       value. Joining the DAC plates at the start of phi1 behind residue switches delayed by
       25 ns brought the end-of-phi1 error within 1 mV in the hold bench but gave wrong codes in
       a whole conversion, so the delay was taken out and the error after D2 = -1 remains. Two
       more attempts with more OTA2 current met the error at tt only (design failures, "Hold
       error, second and third attempts").
     - integ2_hold (the second integrator in the hold, loaded by the first integrator under a
       D2 pattern of +1 and -1): rows hold_error and hold_drift, and the same at the ends of
       the ranges, open in signoff/pending where missed; conv prints the drift of W2'.
   * - R3
     - At release the plates that floated in power-down pulled VCMI and both output common
       modes down, and the common modes then settled to 0.93 and 0.965 V rather than VCM; the
       start-up row missed by 0.46 to 4.47 us.
     - medium
     - Phase 1 and its step-1 and early members are held high in power-down, so every sampling
       plate stays tied; each CMFB's reference is a replica of its amplifier's sink in the same
       model bins (cmref). Not enough: at release VCM still falls 165 mV while the amplifiers'
       outputs are tied to it in warm-up and returns over about 10 us, and the second output
       common mode sits 27 mV above VCM late in phi1, away from its preset (design
       failures, "Start-up after the plates were tied"). A third attempt clamped the floating
       common-mode references in power-down and came within 0.46 us at tt and ss_cold but not at
       ff_hot (design failures, "Start-up, third attempt").
     - Row startup on conv, whose every conversion starts from the rail state; still missed,
       open in signoff/pending.
   * - R4
     - Generated output was committed, and a bench named in the configuration had no deck.
     - low
     - build/ is ignored and removed from the repository; benches/tgate_ron.sp is committed.
     - The repository.
   * - R5
     - One conversion took 12 min on one thread and CI 65 min on 8 cores.
     - medium
     - Conversions run as separate one-thread runs, each in a slot of a machine-wide pool as
       large as the cores, which the model's block runs share. The
       trapezoid flipped the phase generator's mode flops, so the conversion and hold benches
       integrate with gear at the default tolerance, which doubled the time of a conversion
       (1012 s of CPU at tt); the 6 min aim is missed and stands in signoff/pending. CI converts
       five inputs a corner (function, bow and residue inputs); the ends of the range and the
       reference-lead case are a sweep outside CI (sweeps/conversions.toml, ``make sweeps``), and
       so are the crossings of the supply and temperature ranges (sweeps/crossings.toml,
       ``make crossings``), as the specification's sign-off section allows for longer sweeps.
     - The README states the measured times.

Review of the plan for the corners, the drawn integrator and the model
----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Once integ1 is drawn every bench simulates its extracted netlist, so a fault planted in
       spice/ota1.spice changes only the LVS reference and no loop-gain row sees it.
     - high
     - Circuit faults aim at blocks that stay schematic, or patch the layout script too.
     - fault_circuit patches spice/ota2.spice (ota2_loop_gain), fault_circuit_model patches
       spice/quantizer.spice (inl), and the layout fault patches layout/integ1.tcl.
   * - P2
     - Extraction renumbers devices, so @m...[vdsat] probes void a run of the drawn amplifier.
     - medium
     - Saturation margins of the drawn amplifier come from its inner node voltages and replica
       devices whose names survive extraction.
     - ota1_loop and ota2_loop (rows ota1_saturation, ota2_saturation).
   * - P3
     - An .ic acts only at t = 0, so in one transient only the first conversion starts from the
       rail state, and it is not one that the bow uses.
     - medium
     - Every conversion is its own ngspice run from the rail state.
     - conv starts each conversion from power-down in its own run.
   * - P4
     - At tt the transistor codes at ±0.6 V lie 76 to 78 codes from the ideal, mostly from the
       ladder's current through the reference leads and from the input leads, while agree allows
       32 codes; a model without these terms fails agree.
     - high
     - The model takes the reference at the DAC (source less the measured reference current in
       both leads) and the input at the sampling caps from a short run of the hold bench with the
       bench's source impedances, and the kit's own MIM parameters and mismatch coefficient of
       the corner from the files that the corner's header includes.
     - The model bench at every corner, and at tt the model's block runs beside the conversion
       bench's own conversions (row agree).
   * - P5
     - The locked corners fix R and C with the process, so the passives never stand against the
       transistors.
     - medium
     - A project configuration with the passives opposite runs the short benches.
     - sweeps/crossings.toml (``make crossings``), outside CI; its last figures and failures are
       in the README and signoff/pending.


Review of the plan for run time
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - signoff counts a command bench as one job, so 19 to 26 conversions ran at once on 8 cores;
       a clean-clone CI took 137.7 min and stopped at the conversion bench's time-out, and a
       bench's time-out set on 8 cores can fire on the 2 cores a landing may have.
     - high
     - Conversions and the model's block runs take slots of a machine-wide pool as large as the
       cores; each bench's time-out allows a machine more than twice as slow as its measured run,
       below the landing's limit.
     - The clean-clone CI run in the README (wall, CPU and peak processes); the design failures,
       "CI oversubscribed past the landing's limit".
   * - T2
     - The agreement bench converted at tt three inputs that the conversion bench already
       converted there.
     - medium
     - The conversion bench at tt runs the model's block runs beside its five conversions, shares
       them with the model bench, and prints the agreement with its own codes.
     - Row agree (conv.agree_pct_fs).
   * - T3
     - The planted model fault reran the model bench at every corner after the specification
       rows.
     - medium
     - The fault fails a project row with the INL row's bound at tt alone.
     - Row inl_typical, fault fault_circuit_model.
   * - T4
     - The phase generator's slow stages and half of the macro's transistors set the cost of a
       conversion, so CI stays above the plan's 50 minutes with fifteen conversions.
     - medium
     - Delays from one RC into a single stage, shared latch clocks (R10 below).
     - The conversion timed alone before and after the rebuild, and the clean-clone CI run, in the
       README; row conversion_time in signoff/pending while a bar is missed.

Review of the whole circuit built
---------------------------------

The whole circuit was reviewed from its netlists, its CI runs and a profile of one conversion.
Only its findings R9 and R10, on the phase generator, are entered here so far, with R11, found
later in a power-up run of the whole macro. The others (the first amplifier's range, the supply
budget, start-up, the SQNR row and the sweeps) are open work and are not yet entered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The phase generator captured RST, HOLD, STEP2 and PRE on the rising clock edge on which the
       controller changes them, a hold race of a few gate delays that moves with the corner; a
       miss is a one-clock mode slip of up to 0.025 % FS that passes every row. Its mode flops
       dropped a held level within one time step under gear at ff_hot and under the trapezoid
       elsewhere.
     - medium
     - Capture latches transparent in the gap after phase 1, closing 33 to 61 ns after the falling
       clock edge; update latches transparent from 4 ns after phase 2 falls to the falling edge;
       each domain on one buffered pair, every latch window at least a gap long with loaded phase
       edges at its ends, 10 or 20 fF on each storage node, latch outputs outside the loops. The
       latency is unchanged and the controller's timing table stays.
     - Configuration signoff/phases.toml at tt, ss_cold, ff_hot and the two crossed corners, in CI:
       rows phases_mode_flips and phases_mode_flips_trap (the mode-flips bench under gear and
       under the trapezoid, over 108 clocks with two power-down cycles), phases_flop_clock_gap,
       phases_flop_clock_overlap, phases_capture (printed) and the phases_tran timing rows; the
       controller's output delays against the falling edge in flow/constraint.sdc (rows
       flow_setup, flow_hold); the design failures, "Phase generator rebuilt".
   * - R10
     - One conversion cost about 1000 s of CPU: 24 long-channel inverters fired one after another
       after each clock edge, and the phase generator held 382 (later 458) of the macro's MOSFETs.
     - medium
     - Each delay one RC of the kit's high-resistance poly and a MIM capacitor into a single
       inverter, squared by a second; latches without private clock inverters.
     - A conversion of 0 V at tt timed alone before and after the rebuild (README, run time);
       row conversion_time in signoff/pending while a bar is missed.
   * - R11
     - A reference up before VDD is clamped towards VDD during the ramp, and a release microseconds
       later gives a wrong first code.
     - medium
     - PD high until the reference settles (datasheet, Timing).
     - None. Conversion benches start with VDD up.
