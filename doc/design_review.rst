Design review
=============

The plan of graxtal was reviewed against the specification before design work began, again after the detector and the error amplifier were changed, and again after the banks, the clock buffer and the bias were changed. Each finding below names the case that failed, how serious it is, what was done and which row or run covers it. Rows marked pending are listed in ``signoff/pending`` until they are met.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the set-point resistor in the replica's source, balance needs an amplitude equal to the follower's own offset, or a negative one, so the loop pins the current at I_max or starves the amplifier.
     - Serious
     - R_set sits between the peak follower's hold node and its current sink, and the OTA compares the far end of R_set with the replica, which balances at A = I_d R_set + delta.
     - drive and top benches at tt (amplitude, amplitude_regulated, amplitude_confirm)
   * - R2
     - XIN's mean falls under a large swing, so XOUT's valley reaches VSS while the NMOS carries its pulse, and triode clipping sets the amplitude instead of the loop.
     - Serious
     - The gain device has a long channel (32 um by 1 um) and the target is near 0.42 V. The drive and top benches print the lowest XOUT, and amplitude_regulated bounds the tail current to 0.85 of its start value.
     - drive and top benches at tt (xout_min_v, amplitude_regulated)
   * - R3
     - A PTAT set-point gives 0.29 V at -40 C once offsets are counted, below the specification's 0.3 V, and mismatch ran only at tt.
     - Serious
     - The set-point current is a PTAT and CTAT sum from xo_bias, and the amplitude's mismatch samples run at ss_cold and ff_hot.
     - amplitude_mismatch, 8 samples at ss_cold and ff_hot
   * - R4
     - XIN's mean follows the tail current within microseconds, and a slow replica mean turned that into positive feedback near 40 to 60 kHz, so the envelope could squeg.
     - Serious
     - The detector is AC coupled with a 3 MHz high-pass, so the mean's movement reaches the follower only as f/fc. amplitude_hold bounds the cycle amplitude's spread over the last 20 us.
     - top bench at tt (amplitude_hold); loop_pm (model)
   * - R5
     - A slow crossover above a 470 Hz plant pole leaves a loop gain of 11 to 21, which costs 6 to 13 % of amplitude over corners and codes.
     - Serious
     - The loop is proportional with a transconductance of about 2 to 3 mS, its static error is carried in the amplitude budget, and every other pole lies above 100 kHz.
     - amplitude rows at every corner; loop_pm (model)
   * - R6
     - The residual row tried only round crystal offsets, which a plain successive approximation passes although it can err by 2.0 ppm.
     - Serious
     - Crystals come from each corner's frequency table, and the search ends with a nearer-of-two-neighbours step.
     - residual and logic_bench
   * - R7
     - The CI budget was undercounted, and a 3-minute drive run bought too little simulated time.
     - Serious
     - The drive bench presets nothing it does not need, settles each level for 16 us at 50 points a period and runs in under a minute at tt.
     - CI time of each landing
   * - R8
     - A trim step moves the switched plates' charge onto the pins, up to 0.24 V on XIN for the MSB, which the detector reads as amplitude.
     - Minor
     - The search clamps neighbour codes to 0 and 127 and waits 8192 reference cycles (164 us at 50 MHz) after each code change.
     - logic_bench

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a loop gain of 50 and dM/dI up to 0.9 kOhm, the replica's ten-period mean leaves a wrong-sign path whose gain reaches about 3 near 100 kHz, so the envelope squegs.
     - Serious
     - The replica no longer reads XIN's mean. The detector is AC coupled, which passes the mean's movement only as f/fc with fc near 3 MHz, and the loop's transconductance is about 2 to 3 mS, so the path's gain stays below 0.1 up to 100 kHz.
     - amplitude_hold at every corner; loop_pm (model)
   * - S2
     - At ss_cold with no signal, XIN rests near 1.0 V, the PMOS followers have no headroom, and an adverse OTA offset starves the amplifier to a start ratio near 2.
     - Serious
     - The peak follower's gate is biased from the replica through the coupling network, whatever XIN's DC level. With no signal VDET sits at least 0.15 V below VREP, so the OTA demands full current at every corner.
     - negres at every corner, and the row negres_mismatch (8 samples at ss_cold)
   * - S3
     - The loop is fastest at code 0, where a crossover near 120 kHz leaves about 33 degrees of margin, but neither loop_pm nor amplitude_hold ran there.
     - Serious
     - A code 0 run of the top bench has its own row, amplitude_hold_code0, and loop_pm is to be the worst margin over codes 0, 64 and 127.
     - amplitude_hold_code0 at every corner; loop_pm (model)
   * - S4
     - A fast supply step, or a 100 us ramp, starts a beta multiplier whose start-up branch is broken, through the mirror's gate lag or the ramp's displacement current.
     - Serious
     - The ramp of refstart takes 10 ms from discharged nodes, the step stays, and the disconnected start-up branch must fail both ref_ramp and ref_step.
     - ref_ramp, ref_step, and the planted fault bias_startup_open

Review of the changed detector and error amplifier
--------------------------------------------------

The AC-coupled detector and the current-output OTA were reviewed against the specification in the same way, with standalone ngspice runs of the changed parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the starving device above the limiter, the limiter loses the starving device's drop from its V_SG, so I_max is about 270 uA at every corner and the start ratio at ss_hot falls to about 2.95.
     - Serious
     - The limiter sits on top, and the OTA's output diode sits behind one limiter finger, so the mirror into the starving device sees the same drop. The start current is 464 uA at tt.
     - negres at every corner
   * - C2
     - In regulation the starving mirror's ratio collapses from 100 to about 43, so the tail cannot reach 300 uA and the amplitude falls to 0.25 V at ss_hot.
     - Serious
     - The same replica finger holds the ratio at 50 in regulation.
     - amplitude and amplitude_regulated at every corner
   * - C3
     - The replica's gate node returns the carrier through the gate resistor, so V_b swings 0.59 V pp and the set-point moves by 35 to 43 mV.
     - Serious
     - A 5 pF MIM holds V_b to VSS.
     - amplitude at every corner
   * - C4
     - The detector's gain is about 0.70 rather than 0.85, because of the follower's body factor, delta's slope and the coupling loss, so offsets count 1.43 times.
     - Minor
     - R_set is set from the drive bench, and the model takes the detector's gain from its bench.
     - amplitude rows; model_agreement
   * - C5
     - The loop's transconductance is 2.3 to 2.5 mS, so the static error over the tail's range is about 40 mV, which leaves 10 mV of margin around a 0.42 V target.
     - Minor
     - The target is moved to about 0.45 V, the centre of the specification's window.
     - amplitude and amplitude_mismatch
   * - C6
     - A narrow PMOS pair leaves the OTA's tail only 60 to 93 mV of V_SD at ss_cold, so the OTA's full output falls.
     - Minor
     - The pair is 24 um by 1 um.
     - negres at ss_cold, negres_mismatch
   * - C7
     - A proportional loop settles with a time constant of 40 to 110 us, so the top bench's run time was not known.
     - Minor
     - The top bench presets the motional current from the code and runs 150 us at 100 points a period, which takes about 4.5 CPU-minutes at tt with the whole circuit.
     - top at every corner (amplitude_hold)

Review of the first landing
---------------------------

The landed circuit was read and run outside CI in signoff's compatibility mode, and the plans for the drawn core, the model and the trim logic were reviewed against the specification. L9 to L12 belong to the model and the trim logic, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - An AC sweep of both banks over all 128 codes gave a largest step of 1.88 ppm at tt (code 0 to 1) and 2.30 ppm at 31 to 32 with low MIM at 85 C and 1.98 V, and the 63 to 64 step fell to 0.79 ppm with high MIM at -40 C. The residue of an off bit and squares of different sizes moved the carries with corner, and the nominal step near code 0 left no margin.
     - Serious
     - Bit k is 2^k instances of one unit MIM, and its switch, keeper and driver scale with it as fingers. An off plate is held by per-bit keepers with no shared node (three diode drops below VDD since R5). The LSB is 23.4 fF of CL a code at tt. The bank bench gives a largest step of 1.54 to 1.63 ppm at every corner and crossing, no wrong-sign step, and at least 54.3 ppm each way about code 64.
     - bank_step, bank_monotonic, bank_up and bank_down at every corner; doc/crossings.md
   * - L2
     - The clock buffer compared XIN with its mean on a PMOS pair, so its duty cycle followed XIN's DC level (55.9 % at a 0.75 V mean at ss_cold), and the duty bench drove a fixed 0.45 V mean. CLK stayed flat in a start-up at ss_cold until XIN passed about 0.38 V.
     - Serious
     - XIN reaches the buffer's PMOS pair through a MIM coupling (0.1 pF at first, 0.6 pF since R1) onto a node that returns through a high resistance to the buffer's own bias tap, so the pair sees only XIN's swing. The duty bench drives the whole IP with a sine current between the pins at codes 0 and 127, sized from XIN's measured impedance, so the circuit sets XIN's mean. The buffer clocks at 15 mV of amplitude at every corner, and the duty bench gives 50.1 to 52.3 % at every corner and crossing at 0.3 and 0.6 V (schematic buffer, extracted core; doc/crossings.md and the CI run in the README).
     - duty, duty_mismatch, duty_code0, duty_small_swing and duty_system at every corner; doc/crossings.md and doc/mismatch.md
   * - L3
     - Eight samples of the amplitude at ss_cold spanned 0.372 to 0.487 V (about 40 mV of sigma), mostly from the 2 um by 1 um set-point mirror split between xo_bias and xo_det.
     - Serious
     - xo_bias passes currents, and xo_det and xo_ota mirror them from local diodes beside their copies. The set-point diode and sink are 4 um by 8 um at a gm/ID near 14, the follower and replica 4 um by 1 um. Eight samples at ss_cold now span 0.429 to 0.466 V (sigma 11 mV, schematic). Fifty samples with the extracted core span 0.406 to 0.480 V at ss_cold (sigma 15.2 mV) and 0.430 to 0.492 V at ff_hot (sigma 12.0 mV, doc/mismatch.md).
     - amplitude_mismatch at ss_cold and ff_hot; doc/mismatch.md (50 samples)
   * - L4
     - The drive bench's levels were about 60 mV apart, so at tt and code 127 the bracket reached a level with the amplifier fully off and the interpolation read 0.440 V against about 0.428 V.
     - Minor
     - The bench measures XIN's impedance to the drive first and sets ten levels by XIN amplitude, crowded between 0.38 and 0.49 V. With the grid halved the figure moved by 2.6 mV at tt and 2.4 mV at ff_hot (schematic, code 127). A unit test holds the interpolation to a synthetic loop with a knee.
     - drive bench; tests/test_measure.py
   * - L5
     - The drive bench read the tail current by the starving device's schematic name, which an extracted xo_amp does not keep.
     - Minor
     - spice/graxtal.spice gives the gain device's ground its own port in graxtal_core, and the drive bench reads the tail current with an ammeter there.
     - amplitude_regulated on the extracted xo_amp
   * - L6
     - refstart loaded PBIAS with the OTA's earlier sizes, about 0.16 pF of gate against about 0.6 pF.
     - Minor
     - refstart loads each reference output with the real xo_amp, xo_det and xo_ota, and reads the detector's replica current.
     - ref_ramp and ref_step at every corner, and the planted fault bias_startup_open
   * - L7
     - The duty bench loaded XIN with 14 pF of MIM in place of xo_bank1.
     - Minor
     - The duty bench runs the whole IP, so the real banks load XIN and XOUT.
     - duty rows
   * - L8
     - A pending row named a fact about the tools, not an open item of the design.
     - Minor
     - The row is dropped.
     - signoff/pending
   * - L9
     - Once xo_ota is drawn, the model simulates the extracted OTA, so an input swap planted in the schematic alone leaves the loop unchanged.
     - Serious
     - The planted fault ota_inputs_swapped exchanges the OTA's inputs in both spice/xo_ota.spice and layout/draw_core.py and rebuilds the extracted cells with make extracted, so LVS still matches and the extracted loop has the wrong sign. The loop bench turns a wrong-sign loop into a margin of zero or less, not a crash.
     - loop_pm at every corner; the fault ota_inputs_swapped
   * - L10
     - A search that keeps a low bit it should clear is hidden by the final nearer-of-two-neighbours step for most crystals.
     - Serious
     - The logic bench compares every trial code of the RTL with a reference search fed the RTL's own counts, checks every count against the ideal within one, and chooses crystals at each corner until every bit is both kept and cleared. The planted fault trim_keep keeps bit 3, whose slip the neighbour step cannot hide.
     - logic_bench and logic_checks; the fault trim_keep
   * - L11
     - A model simulated at every corner and rerun for each fault aimed at it would put CI near 30 minutes.
     - Serious
     - loop_pm comes from the short command bench loop, which runs three forced plateaus and a small-signal response at codes 0, 64 and 127, and is the only bench that a model fault reruns. The bank sweep, the agreement, the start-up and a few searches sit in the bench model, which no fault reruns. The full crystal list runs once in the logic bench. The configurations run side by side, and the README's run caption gives the time of CI.
     - CI time in the README's run caption
   * - L12
     - A 50 MHz reference cannot sample a 25 MHz CLK, and a 1 ps Verilator timescale gives steps of about 25 ppm.
     - Minor
     - Crystal cycles are counted in their own domain, and only a request level and the window level cross, each through two flops. The Verilator bench generates both clocks from integer edge times at 2^-24 as, so every period is exact to far better than 0.01 ppm, and it checks every count against the ideal within one.
     - logic_bench and logic_checks

Review of the changed banks, clock buffer and bias
--------------------------------------------------

The unit-array banks, the AC-coupled clock buffer and the bias that passes currents changed the architecture, so they were reviewed against the specification in the same way, with standalone ngspice runs of the changed parts and a balance of keeper current against switch leakage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Eight mismatch samples at fs_hot (fs, 1.62 V, 85 C) with 0.3 V at XIN spanned 49.1 to 56.3 % in a standalone bench of the buffer, a sigma of about 2 % or 12 mV at the input, and the whole-IP duty bench gave 47.8 to 53.3 %. The short PMOS pair (24 um by 0.15 um) and the NMOS mirrors set most of it.
     - Serious
     - The pair is 48 um by 0.3 um (14 um2, about 2 mV of threshold sigma), and the coupling is 0.6 pF so that 0.75 of XIN's swing still reaches the larger gate. The same eight samples at fs_hot span 49.8 to 52.7 %. Fifty samples at 0.3 V span 49.7 to 53.0 % at fs_hot (sigma 0.80 %) and 49.1 to 52.9 % at fs_cold (sigma 0.98 %, doc/mismatch.md), schematic buffer and extracted core, in runs of signoff sim on signoff/crossings/crossings.toml outside CI. Mirrors of four times the area cut the sigma to 0.9 % but moved the mean by 1 to 2 %, because the reference path passes one more mirror than the signal path, so the mirrors were kept.
     - duty_mismatch at every corner; doc/mismatch.md
   * - R2
     - The buffer's coupling passes 0.66 of XIN's swing, not 0.8, because the pair's gate with overlap and Miller charge is about 50 fF, and XIN carries about 33 fF of it.
     - Minor
     - The coupling is now 0.6 pF into about 0.2 pF of gate, which passes 0.75 of the swing and puts 0.15 pF on XIN, and the netlist's comments give these figures.
     - duty rows
   * - R3
     - The buffer's duty cycle at XIN means of 0.45 and 1.0 V and amplitudes of 0.15 to 1.0 V over the corners and crossings, with the sense node going to -0.49 V at 1 V of swing.
     - Holds
     - None. The duty cycle did not move with XIN's mean, and lay within 49.6 to 52.2 % at 0.3 and 0.6 V and at most 55.5 % at 0.15 V.
     - duty, duty_small_swing and duty_code0 at every corner; doc/crossings.md
   * - R4
     - The buffer's reference follows a supply step within 58 ns, while the sense node takes about 0.45 us, so a 50 mV step offsets the input by 25 mV for about 1 us.
     - Note
     - None. A supply step shifts a few edges and no row is taken across one.
     - none
   * - R5
     - The keepers only source current, so the switch's leakage pumps an off plate up until its trough sits on them. Averaged over a cycle at 0.49 V of amplitude, the crest reached 2.15 V at ff_hot and 1.82 V at ss_cold, above VDD at every corner and 0.17 V beyond the 1.98 V supply across the switch's thin oxide.
     - Serious
     - Three stacked keepers hold the trough three diode drops below VDD. The same balance gives crests of 1.84 V at ff_hot, 1.53 V at ss_cold and at most VDD at every corner and crossing at 0.49 V, with troughs of at least 0.35 V. The largest step moved by less than 0.01 ppm. With the load select every bit has four keepers, because three let the crest of an off plate pass VDD at 0.6 V of amplitude (doc/design_notes.rst, "Off-plate crests at 0.6 V").
     - bank rows at every corner; doc/design_notes.rst
   * - R6
     - Leakage discharges a pumped plate only over seconds, and ngspice's default gmin of 1e-12 S sets an off plate's operating point at -40 C (0.39 V against 0.86 V with two keepers). The off residue of a unit moves by about 0.06 fF, about 0.3 ppm at code 0.
     - Minor
     - None in the circuit. The residue is the same in every unit, so the steps and their signs hold, and the trim search measures the frequency after the plates have settled.
     - bank_step and bank_monotonic
   * - R7
     - Turning bit 6 on pulls 2.7 pF of plate from about 1.5 V to 0, which steps XIN by about 0.3 V at ff_hot for about 1 us, and the clock can gain or lose a cycle.
     - Minor
     - The trim search waits 8192 reference cycles (164 us at 50 MHz) after every code change before it counts, beyond the 60 us in which a jump from code 64 to 127 settled in whole-circuit runs. The logic bench disturbs the crystal clock for 60 us after every code change (1000 ppm off and one dropped edge), and waits of 1000 to 2900 reference cycles failed it in trial builds.
     - logic_bench
   * - R8
     - The switch's on-resistance and the off residue at every corner. omega R_on C is 0.0094 for the C1 unit, the off residue 0.76 to 1.35 fF a unit, and unit MIM mismatch of 0.63 % adds 7 % of an LSB at the top carry.
     - Holds
     - None. The largest step is 1.53 to 1.61 ppm.
     - bank rows at every corner
   * - R9
     - The cap corners move the unit MIM by about 17 % and the fixed MIM by about 11 %, which shifts the whole tuning curve by +30 and -26 ppm. At cap low the lowest reachable frequency lies 26 ppm below the typical mid-code frequency, 6 ppm beyond a crystal 20 ppm fast. The ESR at code 127 is 61 to 67 Ohm.
     - Minor
     - The crystal is specified at 6 pF, not 7 pF, which puts f_nom near code 56 at tt and leaves at least 15 ppm beyond a crystal 20 ppm off at every corner (doc/design_notes.rst). The drive and negres benches take the ESR from each corner's measured CL.
     - residual at every corner; logic_bench; negres, amplitude
   * - R10
     - The bias sinks' compliance at 1.62 V and -40 C, where PDET, POTA and PLIM sit at 0.29 to 0.32 V against about 0.1 V needed.
     - Holds
     - None.
     - refstart, negres and amplitude at every corner
   * - R11
     - The bias with its new loads starts under ramps of 0.1 us to 1 ms at every corner, but a standalone deck at ss with low R and C aborted at 32 ps with "timestep too small" under 10 and 20 us ramps.
     - Minor
     - None in the circuit. The project's refstart bench ran to its end at every corner and crossing.
     - ref_ramp and ref_step at every corner; doc/crossings.md
   * - R12
     - The set-point's mismatch at ss_cold is now set by the sum mirrors inside xo_bias (3.4 % on NBIAS, 7.5 % on PDET over 16 seeds), about 10 to 16 mV of amplitude against a 20 mV target.
     - Holds
     - None.
     - amplitude_mismatch; doc/mismatch.md

Review of the trim target, the trim search and the loop model
-------------------------------------------------------------

The crystal's new specified load, the trim search logic and the model's loop bench were reviewed against the specification in the same way, with Python runs of the trim tables and of the loop from the plan's own figures and a Verilator run of a minimal search.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A crystal 20 ppm fast at ff_hot ends at code 127 with 15.2 ppm to spare, and one 20 ppm slow at ss_hot at code 0 with 24 ppm. Twenty thousand random crystals per corner with random count rounding gave at most 0.76 ppm.
     - Holds
     - None.
     - residual at every corner
   * - V2
     - The load window common to every corner is 5.16 to 6.83 pF, so crystals specified at 8 to 12 pF can't be used, and the board must hold its 2 pF a pin to about 0.9 pF.
     - Note
     - The datasheet asks for a crystal specified at 6 pF and gives the pin capacitance that the trim range allows.
     - doc/datasheet.md
   * - V3
     - The range below the mid code is 53.9 ppm at ss_hot, 3.9 ppm above the specification's 50 ppm.
     - Note
     - None in the circuit. The project's bank_down row holds 52 ppm at every corner.
     - trim_down, bank_down
   * - V4
     - The bound of the nearer-of-two step is half a step (0.80 ppm) plus one count and the target's rounding, 0.98 ppm in all. With no wait at all, 60 us of a 1000 ppm error inside the 168 ms window adds 0.36 ppm.
     - Holds
     - None.
     - residual, logic_bench
   * - V5
     - Both window edges pass the same synchroniser, so a count is the floor or the ceiling of the ideal, and metastable edges give at most one more.
     - Holds
     - None.
     - logic_bench (every count within one of ideal)
   * - V6
     - At 50 MHz every count lies below 2^23, so bits 23 to 25 of count and target never toggle in the bench.
     - Minor
     - Not covered. The datasheet specifies a 50 MHz reference, and the count saturates instead of wrapping.
     - none
   * - V7
     - No crystal gave a count exactly on target at code 64, so a search that compared with < instead of <= would pass.
     - Minor
     - The bench adds a crystal whose ideal count at code 64 is exactly the target at every corner.
     - logic_bench
   * - V8
     - A wrong keep or clear on any bit changes the next trial code at once, and the per-count check catches a window one cycle long or short and a wait under 60 us.
     - Holds
     - None.
     - logic_bench, the fault trim_keep
   * - V9
     - A part whose count lies 17 counts (2.03 ppm) from target was accepted, and with one count of measurement and the target's rounding it can be 2.21 ppm off.
     - Minor
     - The procedure rejects a part whose final count lies more than 15 counts from target at any code.
     - doc/datasheet.md
   * - V10
     - A start that rises in the last busy cycle is ignored.
     - Minor
     - None in the logic. The datasheet says that start is taken only while busy is low, and that done falls when a search starts.
     - doc/datasheet.md
   * - V11
     - target was read live, so a change during a search mixed two targets.
     - Minor
     - The search registers target when it starts.
     - logic_bench, logic_reset
   * - V12
     - A stopped crystal clock leaves busy high for ever.
     - Minor
     - None in the logic. The datasheet gives the tester a time-out of 2 s and asks for start at least 2 ms after the clock starts. A window opens only on a request, so runt edges before it can't open one.
     - doc/datasheet.md
   * - V13
     - Below 3.1 MHz the 26-bit count wrapped and a very slow clock read as fast.
     - Note
     - The count saturates.
     - none
   * - V14
     - Reset during a search, start held through reset, the first trial at 64, the clamp at 127 and crystals beyond either end.
     - Holds
     - None.
     - logic_bench, logic_reset
   * - V15
     - A 64-bit time in ticks of 2^-24 as wraps after 1.1 us.
     - Holds
     - None. The bench keeps its edge times in 128-bit integers and never hands them to Verilator.
     - logic_bench
   * - V16
     - The margin was read at the first crossing only. With a 4.9 dB peak of the OTA's response near 100 kHz, a loop from the plan's own figures crosses 1 at 37, 52 and 109 kHz with margins of 121, 118 and 39 degrees, and the first-crossing rule passed it.
     - Serious
     - loop_pm is the smallest margin over every crossing. The project's row loop_gain_margin asks for at least 6 dB of gain margin, and the loop bench prints the height of the OTA's peak.
     - loop_pm and loop_gain_margin at every corner; tests/test_amplitude.py
   * - V17
     - The detector's lag was taken on its attack, which for an exponential follower is several times faster than its decay.
     - Minor
     - The plateaus now step the amplitude up and down, and the loop takes the slower of the two.
     - loop_pm
   * - V18
     - The detector's reading of the tail current at a fixed amplitude acts through the XIN mean, and a pole of 3 to 30 kHz on it would lower the margin by up to 40 degrees.
     - Note
     - That term now takes the lag of the XIN mean after the tail step of the plateaus.
     - loop_pm
   * - V19
     - Three plateaus fit the describing function exactly, so an unsettled plateau could not show, and the model bench used another fit.
     - Note
     - Both benches take the same four plateaus and fit, and every plateau whose negative resistance moves by more than 10 % between the halves of its window is refused. Six plateaus run since M3, and a fit that misses any of them by more than 6 % in g is refused.
     - loop_pm, model_agreement
   * - V20
     - Codes other than 0, 64 and 127. CL, ESR and the tail that they need are monotonic in code.
     - Holds
     - None.
     - loop_pm
   * - V21
     - A loop whose gain never reaches 1 got a margin of 180 degrees, and one with no steady point could stop the bench.
     - Minor
     - A loop whose gain never reaches 1 gets no margin, and the loop bench takes the gain between the plateaus when the loop has no steady point.
     - tests/test_amplitude.py; the fault ota_inputs_swapped
   * - V22
     - CI's time from the plan's figures is about 21 minutes on 8 cores.
     - Note
     - None.
     - CI time in the README's run caption

Review of the signed-off design and of the load select
------------------------------------------------------

The signed-off design was run outside CI (the negres bench with capacitance added at both pins at every corner), and the plan for the work beyond the specification was reviewed against the specification in the same way. N2 and N6 belong to the low-jitter clock path and to the enable and ready flag, which are not built yet, so they stay open there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The banks reached 4.6 to 7.7 pF at tt, so only a crystal specified near 6 pF could be trimmed, and with 8 pF more on XIN and 10 pF more on XOUT the start ratio fell to 2.01 at ss_hot (13.1 pF).
     - Serious
     - A 2-bit load select SEL[1:0] adds 4.34 pF on XIN and 5.43 pF on XOUT a step, and xo_boost switches in 1.75, 2.75 or 3.5 times xo_amp's stage with it. CL at SEL = 3, code 127 is 13.57 to 17.20 pF over the corners, and the start ratio there is 4.06 at ss_hot (negres bench, schematic xo_boost) and 4.04 with xo_boost extracted.
     - negres, negres_mismatch and bank_cl_top at SEL = 3; residual for crystals specified at 6, 8, 10 and 12 pF
   * - M3
     - The describing function fitted four plateaus with four coefficients, so its residual was zero whatever the points were (1e-15 for random ratios, with gamma from -0.14 to 2.8), and a wrong plateau could never show.
     - Serious
     - Six plateaus run at every setting, the box's corners, its centre and a point off the grid, and the fit fails when it misses any plateau by more than 6 % in g. The transistor plateaus miss by at most 4.3 % (SEL = 0, code 0, ff_hot) and by at most 1.9 % at SEL = 3 (loop bench at every corner). A unit test fails a clean law with one bad point at the centre, off the grid or at a corner.
     - loop_pm, loop_gain_margin, model_agreement; tests/test_amplitude.py
   * - M4
     - The drive bench's levels ended before XIN's mean had settled (59 mV of offset still falling 11.8 mV inside the window next to the steady point at tt, code 127), so its amplitude lay 1.5 % above a free-running top bench at the same tail.
     - Minor
     - Each level starts with 20 kOhm across the pins for 3.5 us, and a level beside the crossing is refused when XIN's mean moves by more than 10 mV between the halves of its window. At tt, SEL = 3, code 127 the drive bench reads 0.4505 V against 0.4480 V from the top bench (+0.56 %), and eight levels of 8 us halve the run.
     - amplitude, amplitude_regulated; tests/test_measure.py
   * - M5
     - Comments and notes gave stale figures: xo_buf's tail margin and bias current, xo_amp's start ratio, the start current, trim drivers said to have edges, and f_nom's code.
     - Minor
     - Each is corrected from a named run. The buffer's tail keeps 0.21 V beyond saturation at ss_cold and its bias diode carries 2.7 to 6.9 uA (operating point of the whole IP with no signal). The start current at tt is 563 uA at SEL = 0 and 1.98 mA at SEL = 3. xo_amp's start ratio at ss_hot is 3.45 at SEL = 0, code 127, with the select's larger fine unit. The trim drivers are described as static. f_nom's code comes from the committed tables.
     - the runs named in the comments and doc/design_notes.rst
   * - M6
     - The datasheet said that a pin's capacitance moves CL by about half as much, and that CLK is valid from about 15 mV of swing, where the duty cycle is 56 to 63 %.
     - Minor
     - With C2 = 1.25 C1 a change on XIN moves CL by 0.31 of it and one on XOUT by 0.20. The datasheet gives the swings from which the duty rows hold (0.15 V for 40 to 60 %, 0.3 V for 45 to 55 %).
     - doc/datasheet.md
   * - N1
     - At SEL = 3, code 127 and tt, an amplifier near 350 uA with a 150 uA buffer and a limiter reference that scales with the start current came to 545 to 570 uA.
     - Serious
     - xo_boost scales the start current with limiter fingers, so the limiter's reference stays 12 uA at every select and at all times, and the set-point does not change. The top bench draws 489.6 uA at tt in the CI run of commit 9239f05, 10 uA under the specification's 500 uA. The buffer is unchanged, because its redesign belongs to the clock path.
     - supply_current at SEL = 3, code 127
   * - N2
     - A buffer that compares XIN with XOUT DC coupled turns tail-current noise into threshold noise and loses its common mode at ss_cold.
     - Serious
     - Open. It belongs to the low-jitter clock path, which is not built yet.
     - none yet
   * - N3
     - The start ratio at SEL = 3 was planned at exactly 3.0 at ss_hot, and mismatch, the fingers' switches and the starving path's ceiling each take it under 3.
     - Serious
     - xo_boost gives 3.5 times xo_amp's stage at SEL = 3, its source switches are about 20 Ohm at ss_hot (3 % of its gm), and its starving fingers scale with the limiter's, so the tail's range scales with SEL. The start ratio at ss_hot is 4.06 at SEL = 3 (schematic xo_boost), 4.04 extracted.
     - negres and negres_mismatch at SEL = 3, negres_selects, core_boost_gm
   * - N4
     - The plan's first table left only 7.4 ppm between SEL 2 and 3.
     - Serious
     - The fine unit is 49.8 fF on XIN and 62.3 fF on XOUT, which gives 17.3 to 18.0 ppm of overlap at every corner (bank bench).
     - bank_overlap at every corner; the fault sel_switch_off
   * - N5
     - About 40 CPU-minutes were left under 30 minutes, and the new rows would go well past them.
     - Serious
     - The drive bench runs in about half its former time, the new rows run where their limits are nearest (SEL = 0 mismatch at ss_hot, the logic at one corner), the bank sweep covers every select in one run of about 20 s, and the long transients start from presets. The top bench runs 90 us, and the loop bench gives a wrong-sign OTA no margin from its sweep, so the planted OTA swap costs seconds. The crossing and mismatch records stay make targets. CI took 29.6 minutes on 8 cores (commit 9239f05).
     - CI's time in the README's run caption
   * - N6
     - With EN tied high through a supply ramp, READY's counter has no crystal clock for 1 to 2 ms and could power up high.
     - Minor
     - Open. It belongs to the enable and ready flag, which is not built yet.
     - none yet
   * - N7
     - Four select measurements over 2^22 cycles would push the search to 2.18 s, past the datasheet's 2 s time-out.
     - Minor
     - Each select is measured over 2^18 cycles, and the longest search takes 1.555 s with a 25 MHz crystal.
     - search_time
   * - N8
     - A select jump from 3 to 0 nearly doubles XIN's swing and pumps the off plates' crests above the devices' rating.
     - Minor
     - The search steps SEL one value at a time and waits after each step, and the bench checks every step. Each step still lifts the off plates' crests above VDD for microseconds, and nothing in the circuit prevents it.
     - logic_bench; the fault sel_stuck

Review of the select-switched amplifier
---------------------------------------

xo_boost, the limiter fingers that replace a raised limiter reference, and the benches' rule that takes SEL from a row's code changed the plan, so they were reviewed against the specification in the same way, with standalone ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - SEL = 0 now has the least start margin of the selects (3.65, 4.09, 4.46 and 4.19 at ss_hot for SEL = 0 to 3 with the first banks), and the benches' rule sent negres only to SEL = 3.
     - Serious
     - A limiter reference of 17 uA raised SEL = 0 to 3.78 but put the supply current at tt at 496.8 uA, so it was dropped. SEL = 0 keeps 3.43 at ss_hot with the final banks (CI run, xo_boost extracted), and rows of the project's own hold every select and SEL = 0's mismatch samples to the specification's 3.
     - negres_selects at every corner, negres_sel0_mismatch at ss_hot
   * - B2
     - At ss_cold the negres bench's AC analysis found a false operating point at SEL = 1 and 2 and at one mismatch sample, with XIN and XOUT 0.7 V apart, and reported negative ratios.
     - Minor
     - The bench uses spice3 gmin stepping without the first plain Newton step, and prints XIN less XOUT at its operating point, which rows of the project's own bound to 50 mV.
     - negres_operating_point, negres_operating_point_mismatch
   * - B3
     - The rule that runs codes from 64 up at SEL = 3 moves the loop's middle setting to SEL = 3, code 64, and no row ran SEL = 1 or 2.
     - Minor
     - The loop is taken at both ends of the range and at SEL = 3, code 64 on purpose. negres_selects runs SEL = 0, 1 and 2 at code 127, the bank rows sweep every select, and the logic bench searches on every select.
     - negres_selects, bank rows, logic_bench
   * - B4
     - The OTA's output pole on PSTV with 3.5 times the starving gate capacitance, the loop gain at every select, XOUT's headroom at ff_hot, the pass gates at 1.62 V and -40 C and at 1.98 V and 85 C, the off groups' leakage, and a select changed while running.
     - Holds
     - None. The pole stays at 0.56 MHz or more at SEL = 3, at least seven times the crossover. The loop gain at SEL = 3 is 0.59 to 0.72 of that at SEL = 0, code 0. XOUT's valley stays at 0.074 V or more. The pass gates are at most 9.7 kOhm. An off group leaks at most 40 nA into PSTV and cannot conduct at DC. Switching a group in lifts PSTV by 51 mV for about 1 us, under 0.5 % of amplitude.
     - loop_pm, loop_gain_margin, amplitude_regulated at every corner
