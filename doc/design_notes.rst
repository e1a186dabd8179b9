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

With the starving device on top and the limiter below it as a cascode, the start current was 200 uA instead of 500 uA, because the limiter's source sat below VDD by the starving device's drop while its reference diode sat on VDD. With the limiter on top, its triode drop in regulation cut the starving mirror from 100 to 43. The limiter is now on top, and the OTA's output diode sits behind one limiter finger, so that the 50-times copy in xo_amp sees the same drop. The start current is 464 uA at tt.

Set-point and loop transconductance
-----------------------------------

With R_set = 330 kOhm the loop settled near 0.57 V, and the tail current moved by only about 1 mS times the amplitude error, because the OTA worked in the flat part of its characteristic. R_set is 210 kOhm, and the OTA's tail was raised to 10 uA with a gain of four into the output diode, less a 16 uA bleed, which gives about 2.4 mS at the operating point. The drive bench then gives 0.45 V at tt and the top bench settles at 0.44 V without squegging.

Drive bench frequency estimate
------------------------------

The first drive measurement found its frequency from the drive current's zero crossings over the whole record, including the rest with no drive, where numerical noise crosses zero. The negative resistance came out non-monotonic in amplitude. The frequency is now taken from each level alone.
