Design notes
============

Each entry is a failure met while the circuit was designed, with its cause and the fix that went into the design or the benches.

PMOS headroom at 1.62 V
-----------------------

The first plan read XIN with PMOS valley followers on XIN's own DC level and compared them in an OTA with PMOS loads. The gm/ID tables show that pfet_01v8 needs a V_SG of 1.07 V at 1 uA (W = 3.6 um, L = 1 um) at tt and 1.19 V at ss_cold, and 1.29 V at gm/ID = 10. With XIN resting near 0.9 V at full current, the followers and their sources had no headroom at ss_cold, and an NMOS-input OTA with PMOS loads could not keep its input devices in saturation. The detector was therefore changed to an AC-coupled NMOS peak follower whose gate is biased from its own replica, and the OTA to a PMOS pair near 0.27 V with NMOS loads and a current output.

Numerical damping of the crystal
--------------------------------

The first top-level transient used Gear integration, and the preset oscillation decayed with a time constant of 16 us, which is the damping of the integration method, not of the circuit (the crystal alone decays in 340 us). Every bench with the crystal uses trapezoidal integration.

Frequency warping of the crystal
--------------------------------

Trapezoidal integration lowers the simulated frequency of an LC resonance by about (w h)^2/12, which is 1300 ppm at 50 points a period and 330 ppm at 100. The top bench therefore runs at 0.4 ns, so that the clock frequency lies within the specification's 25.0 to 25.03 MHz band for the right reason. The drive bench sets its own frequency and runs at 0.8 ns.

Mirror ratios across model bins
-------------------------------

The OTA's tail (W = 16 um, one finger) and bleed devices gave only 75 to 80 % of their designed copies of the 1 uA PBIAS diode (W = 4 um), because the kit's models are binned by width and the two widths fall in different bins. Every mirror is now made of fingers equal to its reference device, which brought the copies within 2 %.

Limiter in series with the starving device
------------------------------------------

With the starving device on top and the limiter below it as a cascode, the start current was 200 uA instead of 500 uA, because the limiter's source sat below VDD by the starving device's drop while its reference diode sat on VDD. With the limiter on top, its triode drop in regulation cut the starving mirror from 100 to 43. The limiter is now on top, and the OTA's output diode sits behind one limiter finger, so that the 50-times copy in xo_amp sees the same drop. The start current at tt is 563 uA at SEL = 0 and 1.98 mA at SEL = 3, from the operating point of the whole IP with no signal at code 127 (extracted core, schematic xo_boost).

Set-point and loop transconductance
-----------------------------------

With R_set = 330 kOhm the loop settled near 0.57 V, and the tail current moved by only about 1 mS times the amplitude error, because the OTA worked in the flat part of its characteristic. R_set is 210 kOhm, and the OTA's tail was raised to 10 uA with a gain of four into the output diode, less a 16 uA bleed, which gives about 2.4 mS at the operating point. The drive bench then gives 0.45 V at tt and the top bench settles at 0.44 V without squegging.

Drive bench frequency estimate
------------------------------

The first drive measurement found its frequency from the drive current's zero crossings over the whole record, including the rest with no drive, where numerical noise crosses zero. The negative resistance came out non-monotonic in amplitude. The frequency is now taken from each level alone.

XOUT headroom at code 0
-----------------------

With a 32 um by 1 um gain device, XOUT's valley came down to 33 mV at code 0 at tt, where the loop runs the tail at only 50 uA and XIN's mean falls with it. The gain device is now 24 um by 1 um, which keeps the valley at 54 mV or more at every corner. That cost start margin (3.33 at ss_hot), so xo_bias's PLIM branch was raised from 10 to 12 uA, which gives an I_max near 600 uA and a start ratio of 3.55 at ss_hot.

Model bins and multipliers
--------------------------

A pull-up drawn at L = 40 um gave "could not find a valid modelname", because the kit's bins stop at L = 20 um, so two 20 um devices are stacked. The kit's MOSFET and MIM subcircuits accept ``mult`` but ignore it in both model libraries, so a device given ``mult=4`` simulates as one unit. Every block uses ``nf`` with the total width, or repeats the device.

Start device of the reference
-----------------------------

At -40 C the weak pull-up of the start-up branch beat a single-unit pull-down, and the start device stayed partly on while the reference ran. The pull-down is now four units of the core's diode, and the pull-up is two stacked 0.42 um by 20 um devices.

CTAT slope and loop of the reference
------------------------------------

V_GS at a PTAT current in moderate inversion drifts only about -0.35 mV/K, which was too weak to cancel the PTAT part. The sense device was moved to weak inversion (W = 20 um, gm/ID 24). A resistor across the beta multiplier's diode, tried as a single-loop alternative, came out stronger than PTAT and had stray states, so it was dropped. The CTAT loop then oscillated as a relaxation oscillator, because both of its nodes are high-impedance. A 0.8 pF Miller capacitor with a 300 kOhm zero resistor across the sense device gives 72 to 82 degrees of margin.

Mismatch of the output diodes
-----------------------------

Feeding the PBIAS and PLIM diodes from NBIAS added about 6 % of current mismatch through a 2 um by 1 um pair. They are fed from a second copy of the set-point sum through a long 8 um by 4 um NMOS diode instead, for 1 uA more.

Reference bench integration
---------------------------

The step ratio read 0.93 at ss_hot because trapezoidal integration rang on the sensed load current after the supply step, so refstart integrates with Gear (it holds no resonator). A ``meas avg`` whose window ended at the last time point failed with "out of interval", so the bench reads the current with ``find ... at``.

Buffer headroom and slew at ss_cold
-----------------------------------

A resistor-tail PMOS pair at L = 0.5 um with diode loads gave 62 % duty at ss_cold, because its tail had only 50 mV of headroom at 1.62 V and -40 C and its current swung five times with the tail node. A PMOS current tail with a 20 um pair gave 66 to 76 %, because the 130 fF tail node followed XIN into its valley and could not recharge at the input's slope. A five-transistor comparator with a mirror load gave 42.5 to 57 %, because its 1.4 V output slewed on about 4 uA. The buffer now uses a 24 um by 0.15 um PMOS pair, whose lower |Vth| keeps the tail saturated, into low-swing diode loads followed by a current comparison and a restoring inverter.

Buffer symmetry and mismatch
----------------------------

The diode on the side that the pair turned off collapsed and recovered late, which moved the next edge, worst at 0.6 V of amplitude. Each diode now keeps about 2.9 uA from a small source. The duty cycle's mismatch sigma was 2.4 % at 0.3 V, set mostly by 0.65 um by 0.5 um NMOS mirrors. Larger mirrors in stronger inversion and 1.2 times the current brought it to 0.9 %. A set-reset latch meant to cancel the mirror path's asymmetry added a gate delay of its own and gave 46.8 to 48 % at ss_cold, so it was dropped.

Duty bench accuracy
-------------------

The first duty bench drove the buffer alone from a sine source. At the default reltol and 0.8 ns steps the clock edges landed up to 0.3 ns late and the duty cycle read 0.7 % low against 0.1 ns steps. The supply ramp kicked the mean filter by about 10 mV through the pair's gate capacitance, and a run that stopped at 14 us read 0.15 to 0.25 % high. Driving XIN through 1 kOhm into about 16 pF made a 10 MHz pole that left only 37 % of the amplitude at XIN. The bench that replaced it drives the whole IP with a current (see the next note).

Buffer input level and the whole-IP duty bench
----------------------------------------------

The buffer compared XIN with its own RC mean on a PMOS pair, so the pair's operating point followed XIN's DC level, which the amplifier sets between 0.45 and 1.0 V. At ss_cold and 0.3 V of amplitude the duty cycle read 51.2 % at a 0.55 V mean and 55.9 % at 0.75 V, and in a start-up CLK stayed flat until XIN passed about 0.38 V. XIN now reaches the pair through 0.1 pF, and the sense node returns through 3.2 MOhm to the buffer's own reference, so only XIN's swing reaches the pair. The buffer then clocks from 10 to 20 mV of amplitude, and with the larger coupling of the next notes it still clocks at 15 mV at every corner (duty bench, 56 to 63 %).

The duty bench drives the whole IP with a sine current between the pins, so that the circuit sets XIN's mean. These faults were met on the way. A drive sized from an estimated C1 missed the wanted amplitude by 10 % across the capacitor corners, so the bench measures XIN's impedance by AC first. XIN's mean follows the amplifier's current through the 1 MOhm bias resistor and C1 with a time constant near 17 us, and a duty window at 4 us read the buffer still recovering from the drift of its coupling node. A 20 kOhm across the pins for the first 1.5 us now brings the mean to its level, and the window starts 2.3 us after it lets go. At the default reltol the duty cycle read 0.12 % low against 0.1 ns steps, so the bench sets reltol to 3e-4 (0.03 % low), which keeps a run near 30 s.

Bank bias node with the supply off
----------------------------------

The load bank's plate-bias node was set by two long NMOS diodes, so it had no DC path while VDD was still at 0 V, and a transient that started from a supply ramp met a singular matrix at the ss corners. The duty bench therefore loaded XIN with 14 pF of MIM in place of the bank. The unit-array banks have no shared bias node, and their ramped operating point converges at every corner and crossing, so the duty bench now runs the whole IP with its real banks.

Detector bias node and set-point
--------------------------------

The gate resistor of the peak follower returned the carrier into the replica's gate node, whose impedance is about three times that resistor, so the bias node swung 0.59 V pp and the set-point moved by 35 to 43 mV with amplitude. A 5 pF MIM now holds the node to VSS. With the node held, the drive bench's amplitude fell from about 0.44 to 0.40 V at tt, because the detector's gain is about 0.70 and not 0.85, so R_set was raised from 210 to 245 kOhm, which gives 0.42 to 0.46 V over the corners. The OTA's 8 um pair left its tail only 60 to 93 mV of headroom at ss_cold, so the pair is 24 um wide.

Set-point mirror across blocks
------------------------------

Eight mismatch samples of the steady amplitude at ss_cold spanned 0.372 to 0.487 V. The set-point current was copied from a 2 um by 1 um NMOS diode in xo_bias into a 2 um by 1 um sink in xo_det, at a gm/ID near 19, so about 6 % of current mismatch multiplied the whole 0.25 V set-point drop. xo_bias now passes currents, and xo_det mirrors them from a diode beside the sink, both 4 um by 8 um at a gm/ID near 14. The follower and replica grew to 4 um by 1 um, and the OTA and the amplifier got their own diodes. Eight samples now span 0.429 to 0.466 V.

Drive levels across the knee
----------------------------

The drive bench stepped the drive current in fixed fractions of an estimated C1, so its XIN levels lay about 50 mV apart and moved by 10 % with the capacitor corner. Between the last level with the amplifier on and the first with it off, -Re(Z) falls from about 125 to -6 Ohm, and a straight line across that knee read 14 mV high at tt. The bench now measures XIN's impedance to the drive at the start, and sets ten levels by XIN amplitude, crowded between 0.38 and 0.49 V. Levels of 8 us instead of 12 us read 2.8 mV high, because the loop had not quite settled, so the levels stay at 12 us.

Unit-array bank run time
------------------------

The first unit-array banks repeated every switch and keeper as its own instance, with a fixed part of 128 units, and the 128-code sweep took 144 CPU-seconds at tt. Each bit's switch and keepers are now one device with nf equal to its unit count and junctions scaled to match, and the fixed part is one MIM. The step is unchanged (1.7590 against 1.7587 ppm) and the sweep takes 24 s. Re-parsing the circuit with alterparam and reset for every code took two thirds of the run once the drawn cells were extracted, so the bench sets each code by altering the trim drivers' gains.

Bank LSB and plate crests
-------------------------

A 45.1 fF unit with a 5.8 pF fixed part gave 24.8 fF of CL a code and a step of 1.76 ppm at code 0. The unit is 42.7 fF and the fixed part 6.07 pF, which gives 1.57 ppm. A single keeper from VDD, gated by the bit's inverter, pumped an off plate's crest to 2.32 V at tt under a 0.56 V drive, while the old bank's plates fell to -0.30 V and forward-biased the switch junctions. Two stacked diode-connected keepers then held an off plate two diode drops below VDD, and the transient benches showed its crest inside the rails at the regulated amplitude.

Those benches start each plate from its operating point, where the keepers and the simulator's gmin set it, and run for microseconds, while the switch's leakage charges a plate over milliseconds to seconds. The keepers only source current, so the leakage pumps a plate up until its trough sits on them. A balance of the keeper current against the switch leakage, averaged over a cycle with gmin at 1e-18 S, put the crest at 2.15 V at ff_hot and 1.82 V at ss_cold under 0.49 V of amplitude, above VDD at every corner and by 0.17 V beyond the 1.98 V supply. Three stacked keepers now hold the trough three diode drops below VDD. The same balance gives crests of 1.84 V at ff_hot, 1.53 V at ss_cold and at most VDD at every corner and crossing under 0.49 V, with troughs of at least 0.35 V. At 1 V of amplitude the crests still reach 2.3 to 2.8 V, which only a start-up overshoot far beyond the regulated amplitude could cause. The third keeper moved the largest step by less than 0.01 ppm and the range by less than 0.2 ppm (bank bench at tt and ff_hot, schematic).

Drawing the core
----------------

The first drawings had these faults, each found by Magic, KLayout or netgen. The XIN gate strip ran over a dummy gate that had a metal1 contact, which shorted XIN to VSS, so shorted dummy gates get no contact. Via pads of 0.32 um stuck out of 0.3 um metal2 buses and left notches, so the buses are 0.38 um tall. A gate contact sat 0.22 um from p+ diffusion (licon.9, psdm.5a) and now sits 0.24 um above it. Resistor heads left mcons outside metal1 (m1.4) and now carry 0.055 um of enclosure. Straps beside the OTA pair landed on a mirror drain of another net and shorted PSTV to the tail, and the pair's diffusion lay more than 15 um from an n-tap (LU.3), so each strap continues a drain of its own net and the pair has its own tap. The planted drain swap first changed nothing, because the load row took its bus positions from the same mapping, so the load row now has fixed bus levels.

Extracted fingers and run time
------------------------------

Magic extracts every finger of a multi-finger device as a device of its own, so the extracted xo_amp held 113 MOSFETs in place of 8, and the whole circuit 286 in place of about 180. The top bench ran 2.1 times slower than on the schematics, which would have put CI over an hour. layout/merge_fingers.py merges parallel fingers of equal width and length back into one device with nf fingers and summed junctions, and drops dummies whose terminals all sit on one net. The merged netlists keep every parasitic capacitor, and the core benches agree with the unmerged extraction within 1 % (gm of the amplifier and the OTA, and the detector's error). signoff checks the merged netlists against the schematics like any extraction.

Top bench length
----------------

A full-length record of the top bench at tt showed the amplitude within 0.1 mV of its final value after 90 us, and the supply current within 1 uA. The bench runs 100 us instead of 150 us, and its preset was raised so that the transient starts near the regulated amplitude.

Clock buffer mismatch
---------------------

With the AC coupling of 0.1 pF, only 0.66 of XIN's swing reached the pair, because the pair's gate with overlap and Miller charge is about 50 fF. Eight mismatch samples of the whole-IP duty bench at fs_hot (fs, 1.62 V, 85 C) spanned 47.8 to 53.3 %, a sigma of 1.96 %, against 1.1 % at tt. The kit gives pfet_01v8 a threshold sigma of 7.4 mV over the root of the area in um2 and a slope mismatch that counts in moderate inversion, so the 24 um by 0.15 um pair alone gave about 6 mV at the input. The pair is now 48 um by 0.3 um and the coupling 0.6 pF, with the sense resistor cut to 0.51 MOhm to keep 0.41 us. The same samples give a sigma of 1.1 % at fs_hot. NMOS and PMOS mirrors of four times the area cut it further to 0.9 %, but they slowed the reference path, which passes one more mirror than the signal path, and moved the mean by 1 to 2 %, so the mirrors stay at 1.6 um by 1 um.

Operating point of the whole IP
-------------------------------

With the larger buffer pair, ngspice's dynamic gmin stepping found an operating point at ss_cold with XIN near -1.3 kV and XOUT at VDD, in the duty and bank benches alike. The res_xhigh_po model's voltage coefficient cuts the bias resistor off at such voltages, so the solution is consistent for the simulator and absurd for the circuit. The transient and AC benches of the whole IP now find their operating point by source stepping (gminsteps=0), which ramps the supplies as the circuit does. In the bank bench, source stepping left the off plates, which rest on currents near a picoampere at -40 C, at levels that changed from code to code, and the step from code 119 to 120 read 1.77 ppm against 1.59 ppm. Source stepping with abstol at 1e-15 A, or with gmin at 1e-15 S, made it worse (2.22 and 2.27 ppm, the latter with six wrong-sign steps), and gmin at 1e-18 S overflowed. The bank bench therefore uses five steps of spice3 gmin stepping, which gave 1.594 ppm at ss_cold, within 0.002 ppm of the figure before the buffer changed.


Specified load of the crystal
-----------------------------

The plan took a crystal specified at 7 pF and made its frequency there, 25.0171 MHz, the trim target f_nom. The unit-array banks put the mid code at 6.2 pF at tt, and at ff_hot (cap low) the highest code reaches only 6.83 pF. There the nominal crystal runs 6.3 ppm above a 7 pF f_nom at code 127, so a crystal 20 ppm fast would have been left 26 ppm high, against the specification's 2 ppm. The crystal is now specified at 6 pF, a standard load, and f_nom is its frequency there, 25.018163 MHz for the bench crystal. The bank sweep then puts f_nom near code 56 at tt, and the nominal crystal spans +44 to +102 ppm at code 0 and -35 to -91 ppm at code 127 over the corners, which leaves at least 15 ppm beyond a crystal 20 ppm off in either direction.

False operating points in the model's sweep
-------------------------------------------

The model's first sweep of the OTA's input offset was a DC sweep of the whole IP. At ss_cold it jumped at some offsets to a solution with XIN at 0.64 V and XOUT at VDD and a tail of 5.8 uA, in which the res_xhigh_po model's voltage coefficient had cut the bias resistor off, and ngspice reached it through its transient fallback after source stepping failed. The model then found a steady point at 0.15 V. The sweep is now a 2 ms ramp of the offset from one operating point, so the circuit follows its own solution, and every deck of the model refuses an operating point in which XIN and XOUT differ at DC, or a record whose means differ by more than the bias resistor's rectification explains.

Silent resistors in .noise
--------------------------

The body of res_xhigh_po is a behavioural resistor in the kit, which ngspice leaves silent in .noise, so a one-resistor deck read 0.0004 to 0.004 of 4kTR. res_high_po reads 1.0000. The phase-noise estimate puts the missing thermal noise back with a companion across every res_xhigh_po instance (a resistor beside a VCCS of the opposite conductance), which leaves the operating point and every response unchanged. The buffer's sense resistor is then its largest single contributor at tt.

CI time with the model
----------------------

With the loop and model benches added, CI took 30.0 minutes on 8 cores. signoff starts a configuration's runs in the order of its rows, and the locked rows come first, so the top bench's code 0 runs, which take about 6.5 minutes each, started last and set the end of the run. That row now comes first among the project's rows, the forced plateaus of the loop and model benches are 10 us instead of 12 us, the model's closed-loop check has three levels instead of four, and the loop bench runs its three codes side by side. CI then took 26.7 minutes. At 8 us plateaus the detector's reading of the tail current had not settled and the gain margin at ss_cold read 7.9 dB against 12.1 dB at 12 us, so the plateaus were not cut further.

Load select and the top load
----------------------------

The first coarse steps (4.31 pF on XIN and 5.39 pF on XOUT, with a fine unit of 46.1 fF) reached only 13.28 pF at SEL = 3, code 127 at ff_hot, because the MIM is low there and the added amplifier fingers raise the base CL, while a 12 pF crystal 20 ppm fast needs 13.45 pF. The fine unit is now 49.8 fF on XIN and 62.3 fF on XOUT and the coarse steps 4.34 and 5.43 pF, which gives 13.57 pF at ff_hot and 17.20 pF at ss_hot (bank bench, schematic banks, extracted core). With the larger unit, 1 um of switch a unit gave omega R_on C of 0.0105 to 0.0112 at ss_hot, so the switches are 1.2 um a unit on XIN and 1.5 um on XOUT (0.0085 to 0.0091 in a standalone AC run).

Off-plate crests at 0.6 V
-------------------------

Three stacked keepers held an off plate's crest below VDD at 0.45 V of amplitude, but at 0.6 V, the specification's upper limit, the cycle-averaged balance of keeper current against switch leakage put the crest of an off coarse plate at 1.71 to 1.76 V at ss_cold, 1.62 to 1.70 V at ss_hot and 1.84 to 1.92 V at tt, above VDD. Every bit now has four stacked keepers, which give 1.45 to 1.52 V at ss_cold and 1.65 to 1.73 V at ff_hot at 0.6 V, with troughs of at least 0.18 V. At ff_hot the balance comes from a forced-plate transient averaged over 100 cycles at 0.1 ns steps (0.8 ns steps misjudged the plate currents by nanoamperes), and at ss_cold, where the leakage is in femtoamperes, from DC sweeps. The fourth keeper's lower plate level added off residue, which cost 0.27 ppm of range below mid-code, so the unit grew a further 1.7 %.

Top bench preset at SEL = 3
---------------------------

The top bench preset the crystal's motional current from the code alone, as if C1 were that of SEL = 0. At SEL = 3 the transient started near 0.28 V instead of 0.55 V, and at ss_hot the loop was still at 1.08 mA and the envelope still rising at the end of the run (6.0 % spread, top bench, schematic xo_boost). The preset now adds 4.31 pF of C1 a select step, and the same run gives 0.445 V with a spread of 0.19 %.

Supply current at SEL = 3
-------------------------

At SEL = 3, code 127 the regulated tail is 383 uA at tt (drive bench, 0.459 V), 1.42 times the class-C bound Gm_crit A / 2 at 15 pF, and the top bench draws 472 uA. Doubling the width of xo_boost's gain fingers, for a lower current density and a more exponential law, gave 474 uA and lowered XOUT's valley from 0.161 to 0.087 V (top bench at tt), so the fingers keep xo_amp's 6 um by 1 um.

Trim search hung by a wrong select step
---------------------------------------

The first search with the load select stepped SEL in two states and ended its survey when SEL reached 3, so a select that never stepped up left the survey running for ever, and the bench reported a search that did not end instead of failed checks. Every select step now happens in the settle state, and the survey advances by the select that it aims at and ends when that reaches 3.

Bank bench run time with four selects
-------------------------------------

Sweeping 512 settings doubled the bank bench's run, because the plain Newton step failed at every point before gmin stepping found it. The bench sets noopiter, which gives the same CL within 1e-8 pF, and runs in about 20 s at tt.

Drawing xo_boost
----------------

The first drawing of xo_boost shorted SEL0 to SEL1 in LVS, because SEL1's metal3 track took a via2 at the height of the switch gates, right on SEL0's metal2 line there. SEL1 now joins its track in metal3 alone. The gain and switch rows sit at different source pitches (1.29 and 0.44 um), and one shared metal2 source bus put metal1 strips too close and merged via1 cuts, so each row has its own source bus and metal3 straps join them. Each select's rows were drawn by separate calls, which left gaps in the n+ and p+ implants between them, so the implants are filled over the whole block. The cell passes DRC in KLayout and Magic and LVS (signoff run signoff/core.toml), and its size parameters were also tried with other finger counts and switch widths against matching scratch schematics.

Start margin at SEL = 0
-----------------------

The larger fine unit that the select's range and overlap need raised CL at SEL = 0, code 127 from 8.58 to 9.47 pF at ss_hot, and the off groups of xo_boost add about 0.085 pF, so the start ratio there fell from 4.04 to 3.45 (negres bench). Raising the limiter's reference from 12 to 17 uA brought it to 3.78, but the top bench at tt, SEL = 3, code 127 then drew 496.8 uA against 472 uA, because the limiter's lower triode drop in regulation moved the stage's operating point, so the reference stays at 12 uA. SEL = 0 keeps 3.45 at ss_hot, above the specification's 3, and rows of the project's own hold the ratio at every select and over mismatch at SEL = 0.

False operating point in the negres bench
-----------------------------------------

At ss_cold the AC analysis of the negres bench recomputed its operating point by source stepping, which failed at some selects and mismatch samples, and the fallback left XOUT at 1.56 V and XIN at 0.88 V, a state that no DC solution can have, because only the bias resistor joins them. The ratio then read -0.49 to -1.10 with CL of 13 to 25 pF. The bench now uses spice3 gmin stepping without the first plain Newton step, prints XIN less XOUT at its operating point, and rows of the project's own fail when that gap exceeds 50 mV.

Drive bench and XIN's mean
--------------------------

XIN's mean follows every step of the amplifier's current through the bias resistor and C1, with a time constant near 10 us at SEL = 3 and longer at SEL = 0, so it was still moving at the end of each 12 us level, and the loop's current followed it. The drive bench then read 2.4 % above a free-running top bench at the same corner (0.4587 against 0.4480 V at tt, SEL = 3, code 127). Each level now starts with 20 kOhm across the pins for 3.5 us, and a level beside the crossing is refused if XIN's mean moves by more than 10 mV between the halves of its window. The same case reads 0.4505 V (+0.56 %), and eight levels of 8 us after a 2 us rest take 121 to 158 s a run against 237 to 268 s. A preset that acted through 0.1 us low-pass filters of the pins' means, so as not to load the carrier, rang at 1.7 MHz at ss_cold, code 0, and was dropped for the plain resistor.

XIN's mean still settles 25 to 90 mV above XOUT's in the drive bench, with 20 kOhm across the pins, although only resistors give XIN a DC path. The cause is not found. It moves the tail current by a few percent and the negative resistance by less, and the drift check bounds its effect on the steady point.

Describing function with six plateaus
-------------------------------------

Four plateaus fitted the describing function's four coefficients exactly, so a wrong plateau could never show. Six plateaus now run, the four corners of the box, its centre and a point off the grid, and the fit fails when it misses any plateau by more than 6 % in g. A box of 0.40 to 0.50 V and four times in tail current missed the inner points by up to 5.2 % at SEL = 0 (ff_hot), from the law's own curvature, so the box is 0.41 to 0.49 V and twice in tail, which leaves at most 4.3 % (loop bench at every corner). A limit of 3 % failed three corners for the same reason. At 6 % a wrong centre or off-grid plateau shows once it is off by about 8 %, and a wrong corner plateau only once it is off by 15 to 35 %. The first plateau at SEL = 3 started from the operating point with no signal and drifted 4.9 % in -Re(Z) and 22 mV in XIN's mean, which turned the detector's reading of the tail current positive and the margin to 111 degrees instead of about 84. Plateaus 1, 5 and 6 now start with the same 20 kOhm preset, and the timed steps stay natural.

At ss_cold, SEL = 0, the XIN mean's lag read 40 ns, the floor of the settling measurement, which is not explained.

Bank sweep at the crossings
---------------------------

The negres, bank and refstart benches were run once at the eight crossings of signoff/crossings/crossings.toml on this design (signoff sim, outside CI). negres and refstart hold every row there. The bank sweep is not yet sound at two crossings, and the top load misses at a third:

- At ss_cold_high, spice3 gmin stepping failed at some of the 512 settings and the run stopped on a floating-point error, so it gave no figures.
- At sf_cold every code of SEL = 1 converged to a state with about 5 pF more CL than SEL = 0's top, which the overlap row reads as -80.5 ppm. The steps within the select stayed smooth, so the state is a false operating point of the off plates, which rest on leakage currents near a picoampere at -40 C, not a wrong bit.
- At ss_rc_low (ss transistors with low R and C) CL at SEL = 3, code 127 is 13.06 pF, under the 13.45 pF that a 12 pF crystal 20 ppm fast needs.

These stay open. The four corners of CI converge at every setting.

Top bench length at SEL = 0
---------------------------

A 70 us top bench at SEL = 0, code 0, meant to save CI time because the loop is faster there, left an envelope spread of 0.84 % over its last 20 us at ss_hot (0.09 % at 100 us in the CI run), too near the 1 % row, so the top bench keeps at least 90 us. CI's first run of the select took 32.3 minutes, 6.5 of them in the planted faults, because the OTA swap reran the whole loop bench at each corner in turn. The loop bench now gives a loop whose tail current rises with VDET no margin straight from its offset sweep (6 s a corner against about 100 s), and the logic bench searches the four tables side by side (51 s against 231 s).

Drive level glitch
------------------

In one mismatch sample of the drive bench at ff_hot, SEL = 0, code 0, the envelope held one value at two time points 6 fs apart at the start of a ramp, and the measurement took that as a level of its own, found no whole cycle in it and stopped. Levels shorter than 0.5 us are now skipped, which every bench's levels (7 us or more) exceed and no ramp glitch does. Measured again from the same waveform, that sample reads 0.4816 V.

CI time with the select
-----------------------

With the faults' tail cut, CI's second run of the select still took 30.7 minutes, because its runs add up to about 250 CPU-minutes (the top bench 71 run-minutes, the drive bench 60, the loop bench 21 on three threads each, the model bench 22 and the duty bench 17). The top bench now runs 90 us instead of 100 us, SEL = 0's top runs take 0.5 ns steps, since no row takes their frequency, and the model's closed loop runs three levels instead of five.

Start-up estimate at SEL = 3
----------------------------

The model's start-up envelope at SEL = 3, code 127 bends at ss_hot and ff_hot, and takes 2.2 and 2.1 ms against 0.85 ms at tt (model bench, CI run). The model takes the tail current at each amplitude from the detector's linear fit between 0.41 and 0.49 V, and at microvolts that fit puts the tail below its full value, while the negres bench gives start ratios of 4.0 and 6.8 there. The start-up row is a stretch row and gates nothing, and the estimate is not mended yet.
