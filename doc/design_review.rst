Design review
=============

The plan of graxtal was reviewed against the specification before design work began, and again after the detector and the error amplifier were changed. Each finding below names the case that failed, how serious it is, what was done and which row or run covers it. Rows marked pending are listed in ``signoff/pending`` until they are met.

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
     - top bench at tt (amplitude_hold); loop_pm (model, pending)
   * - R5
     - A slow crossover above a 470 Hz plant pole leaves a loop gain of 11 to 21, which costs 6 to 13 % of amplitude over corners and codes.
     - Serious
     - The loop is proportional with a transconductance of about 2 to 3 mS, its static error is carried in the amplitude budget, and every other pole lies above 100 kHz.
     - amplitude rows at every corner; loop_pm (model, pending)
   * - R6
     - The residual row tried only round crystal offsets, which a plain successive approximation passes although it can err by 2.0 ppm.
     - Serious
     - Crystals come from each corner's frequency table, and the search ends with a nearer-of-two-neighbours step.
     - residual and logic_bench (pending)
   * - R7
     - The CI budget was undercounted, and a 3-minute drive run bought too little simulated time.
     - Serious
     - The drive bench presets nothing it does not need, settles each level for 16 us at 50 points a period and runs in under a minute at tt.
     - CI time of each landing
   * - R8
     - A trim step moves the switched plates' charge onto the pins, up to 0.24 V on XIN for the MSB, which the detector reads as amplitude.
     - Minor
     - The search clamps neighbour codes to 0 and 127 and waits 4096 clock cycles after each code change.
     - logic_bench (pending)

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
     - amplitude_hold at every corner; loop_pm (model, pending)
   * - S2
     - At ss_cold with no signal, XIN rests near 1.0 V, the PMOS followers have no headroom, and an adverse OTA offset starves the amplifier to a start ratio near 2.
     - Serious
     - The peak follower's gate is biased from the replica through the coupling network, whatever XIN's DC level. With no signal VDET sits at least 0.15 V below VREP, so the OTA demands full current at every corner.
     - negres at every corner, and the row negres_mismatch (8 samples at ss_cold)
   * - S3
     - The loop is fastest at code 0, where a crossover near 120 kHz leaves about 33 degrees of margin, but neither loop_pm nor amplitude_hold ran there.
     - Serious
     - A code 0 run of the top bench has its own row, amplitude_hold_code0, and loop_pm is to be the worst margin over codes 0, 64 and 127.
     - amplitude_hold_code0 at every corner; loop_pm (model, pending)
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
     - amplitude rows; model_agreement (pending)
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
     - Bit k is 2^k instances of one unit MIM, and its switch, keeper and driver scale with it as fingers. An off plate is held two diode drops below VDD by per-bit keepers with no shared node. The LSB is 23.4 fF of CL a code at tt. The bank bench gives a largest step of 1.54 to 1.63 ppm at every corner and crossing, no wrong-sign step, and at least 54.3 ppm each way about code 64.
     - bank_step, bank_monotonic, bank_up and bank_down at every corner; doc/crossings.md
   * - L2
     - The clock buffer compared XIN with its mean on a PMOS pair, so its duty cycle followed XIN's DC level (55.9 % at a 0.75 V mean at ss_cold), and the duty bench drove a fixed 0.45 V mean. CLK stayed flat in a start-up at ss_cold until XIN passed about 0.38 V.
     - Serious
     - XIN reaches the buffer's PMOS pair through 0.1 pF onto a node that returns through 3.2 MOhm to the buffer's own bias tap, so the pair sees only XIN's swing. The duty bench drives the whole IP with a sine current between the pins at codes 0 and 127, sized from XIN's measured impedance, so the circuit sets XIN's mean. The buffer clocks from between 10 and 20 mV of amplitude, and the duty cycle lies within 49.7 to 51.3 % at every corner and crossing (schematic buffer, extracted core).
     - duty, duty_mismatch, duty_code0, duty_small_swing and duty_system at every corner; doc/crossings.md and doc/mismatch.md
   * - L3
     - Eight samples of the amplitude at ss_cold spanned 0.372 to 0.487 V (about 40 mV of sigma), mostly from the 2 um by 1 um set-point mirror split between xo_bias and xo_det.
     - Serious
     - xo_bias passes currents, and xo_det and xo_ota mirror them from local diodes beside their copies. The set-point diode and sink are 4 um by 8 um at a gm/ID near 14, the follower and replica 4 um by 1 um. Eight samples at ss_cold now span 0.429 to 0.466 V (sigma 11 mV, schematic).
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
     - Pending. The swap is to be planted in both spice/xo_ota.spice and layout/draw_core.py, with a rebuild.
     - loop_pm (pending)
   * - L10
     - A search that keeps a low bit it should clear is hidden by the final nearer-of-two-neighbours step for most crystals.
     - Serious
     - Pending. The logic bench is to compare every trial code with a reference search, over crystals that make every bit both kept and cleared.
     - logic_bench (pending)
   * - L11
     - A model simulated at every corner and rerun for each fault aimed at it would put CI near 30 minutes.
     - Serious
     - Pending. loop_pm is to come from a short bench of its own, and the sweep, agreement and searches from a second one that no fault reruns.
     - CI time (pending)
   * - L12
     - A 50 MHz reference cannot sample a 25 MHz CLK, and a 1 ps Verilator timescale gives steps of about 25 ppm.
     - Minor
     - Pending. Crystal cycles are to be counted in their own domain, with clocks from phase accumulators.
     - logic_bench (pending)
