# graxtal datasheet

graxtal is a 25 MHz Pierce crystal oscillator for SKY130 that regulates its own amplitude. It is meant as the reference clock of an Ethernet or optical-link PHY. A peak detector on XIN sets the current of a class-A NMOS Pierce stage, so that the amplifier's negative resistance falls to the crystal's ESR at about 0.45 V peak instead of driving the crystal rail to rail. A 2-bit load select and two switched MIM banks set the load capacitance from a 7-bit code, so that crystals specified at 6 to 12 pF can be used, and a squaring buffer turns XIN into a VDD-level clock. A separate block of synthesisable logic, xo_trim, finds the select and the code that set the frequency within 2 ppm on a production tester.

```
  XIN o---+-----------+-----------+------[ xo_amp, xo_boost ]-----+---o XOUT
          |           |           |         gate      drain       |
     [ xo_bank1 ]  [ xo_buf ]  [ xo_det ]      ^ PSTV   ^ SEL   [ xo_bank2 ]
     C1, TRIM, SEL    |           |            |               C2, TRIM, SEL
                      v           +--[ xo_ota ]
                     CLK         VDET, VREP

  [ xo_bias ] --> PLIM, PDET, NBIAS, POTA

  tester reference --> [ xo_trim ] <-- CLK
                           |
                           +--> TRIM[6:0], SEL[1:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| XIN | analog | crystal input pin and amplifier gate |
| XOUT | analog | crystal output pin and amplifier drain |
| CLK | output | clock at VDD levels from sky130_fd_sc_hd__clkbuf_4, 100 fF of load in every bench |
| TRIM[6:0] | input | load-capacitance code at VDD levels, static while the oscillator runs; code 0 is the lowest load and the highest frequency |
| SEL[1:0] | input | load select at VDD levels, static while the oscillator runs; each step adds 4.34 pF on XIN and 5.43 pF on XOUT and switches in more of the amplifier |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |

xo_trim is used only while the part is trimmed.

| Pin of xo_trim | Direction | Description |
|---|---|---|
| ref_clk | input | tester reference, 50 MHz in every bench and in the flow's constraints |
| rst_n | input | asynchronous reset, active low, released synchronously in each clock domain |
| xtal_clk | input | CLK of the oscillator |
| start | input | a rising edge starts a search (reference domain) |
| target[25:0] | input | reference cycles expected in 2^22 crystal cycles at the target frequency, registered when a search starts |
| trim[6:0] | output | drives TRIM[6:0] |
| sel[1:0] | output | drives SEL[1:0] |
| busy | output | high during a search |
| done | output | high from the end of a search until the next start |
| count[25:0] | output | the last measured count |
| count_valid | output | high for one reference cycle when count is new |

## Crystal and board

The design is verified with the bench model of a 25 MHz AT-cut fundamental crystal: RM = 40 Ohm, L = 6.75 mH, Cm = 6 fF and C0 = 2 pF. Each pin carries 2 pF of pad and board capacitance to VSS. The crystal can be specified at any load from 6 to 12 pF. Its target f_nom is its frequency at that load (25.018163 MHz for the bench model at 6 pF), and the search picks the select that reaches it. The table gives the select and code that the search ends on for crystals 20 ppm slow, nominal and 20 ppm fast, from the reference search of model/trim.py on the committed tables `tests/cases/trim_table_*.csv` (bank bench at every corner, schematic banks, extracted core). Every one of them ends within 0.6 ppm of its f_nom.

| Crystal load | ESR at that load | Drive level at tt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 6 pF | 71.1 Ohm | 22 uW | 0/22, 0/37, 0/54 | 0/4, 0/17, 0/31 | 0/3, 0/16, 0/31 | 0/44, 0/62, 0/81 |
| 8 pF | 62.5 Ohm | 34 uW | 0/87, 1/26, 1/52 | 0/61, 0/81, 1/22 | 0/60, 0/80, 1/20 | 1/34, 1/60, 1/90 |
| 10 pF | 57.6 Ohm | 49 uW | 1/67, 1/99, 2/54 | 1/34, 1/63, 1/96 | 1/33, 1/61, 1/94 | 2/24, 2/61, 3/21 |
| 12 pF | 54.4 Ohm | 66 uW | 2/46, 2/89, 3/59 | 1/88, 2/46, 2/92 | 1/87, 2/43, 2/89 | 2/95, 3/61, 3/121 |

Each entry is SEL/TRIM for the crystal 20 ppm slow, nominal and 20 ppm fast. The drive level is RM/2 (omega (C0 + CL) V)^2 with the model's steady amplitude across the pins at tt, SEL = 3, code 127 (0.83 V peak, model bench in the CI run). A crystal's select therefore changes with the corner, and the search must run at the part's own condition.

A crystal with a larger motional resistance lowers the start margin in proportion. The ESR seen at the pins is RM (1 + C0/CL)^2, which is 50 to 53 Ohm at SEL = 3, code 127 over the corners. The crystal's drive level grows with (C0 + CL)^2 and is largest at SEL = 3, code 127 (see the model's figures below).

A change of a pin's capacitance moves CL by 0.31 of it on XIN and by 0.20 of it on XOUT, because C2 is 1.25 times C1. Adjacent selects overlap by at least 17.6 ppm at every corner (bank bench in the CI run, schematic banks), and the union of the selects reaches 13.57 pF at the low-MIM corner, which a 12 pF crystal 20 ppm fast needs (13.45 pF).

## Operation

At power-up the detector reads no amplitude, so the OTA asks for the full amplifier current, which the limiter in xo_amp and xo_boost caps (563 uA at SEL = 0 and 1.98 mA at SEL = 3 at tt, from the operating point of the whole IP with no signal at code 127, core extracted and xo_boost schematic, outside CI). The oscillation grows from noise at a rate set by the small-signal negative resistance, which is at least 3.43 times the ESR at every select's highest-load code at ss_hot and 4.04 times at SEL = 3 (negres bench in the CI run). As XIN's swing approaches the set-point, the OTA starves the amplifier until its large-signal negative resistance equals the ESR. The steady amplitude sits near 0.45 V peak, with the amplifier at 10 to 30 % of its start current, and stays flat over temperature because the set-point current is a sum of PTAT and CTAT currents.

CLK toggles from about 15 mV of XIN swing, but its duty cycle there is 56 to 63 %. It holds 40 to 60 % from 0.15 V and 45 to 55 % from 0.3 V, which the duty rows check. The buffer compares XIN's swing with its own reference through a 0.6 pF coupling capacitor, so its duty cycle does not depend on XIN's DC level.

SEL and TRIM set CL. Every code step within a select changes the frequency by at most 1.7 ppm, and SEL = 0 spans more than 50 ppm each way about its mid code at every corner. A code change moves charge from the switched plates onto the pins (up to about 0.3 V on XIN for bit 6), so the frequency is not valid for about 60 us after it. SEL is meant to be static. Change it one value at a time, as xo_trim does, because a jump from 3 to 0 nearly doubles XIN's swing and lifts the off plates' crests above VDD. One-value steps do not keep the off switches within the supply either. A step of SEL by one value, or a step of TRIM's upper bits, briefly cuts the amplifier off and lifts XOUT and the off plates on XOUT above VDD for several microseconds, most at the fast, hot corner at 1.98 V. Switching a group of xo_boost in shares charge onto the starving gate, which cuts the amplifier's current for about 1 us and costs under 0.5 % of amplitude (a standalone transient of the review in doc/design_review.rst, B4, schematic xo_boost).

## Electrical characteristics

The table gives every row of the specification and the project's own rows, with the least value, the typical value (the median at tt) and the greatest value over the corners, codes and samples that each row runs. `make datasheet` writes it from a run of signoff/graxtal.toml.

<!-- characteristics -->
CI run of commit 9239f05 (2026-12-26, SIGNOFF PASS, 29.6 minutes on 8 cores)

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Small-signal negative resistance over ESR at the highest-CL code, loop at its start state (transistors) | 4.0399 | 6.2104 | 6.8538 |  | at least 3 | transistors, core extracted |
| Steady XIN amplitude where the large-signal negative resistance, regulation settled, equals the ESR (transistors) | 0.44383 | 0.46301 | 0.47343 | V | at least 0.3 and at most 0.6 | transistors, core extracted |
| Steady XIN amplitude over fixed-seed mismatch samples (transistors) | 0.43312 |  | 0.47559 | V | at least 0.3 and at most 0.6 | transistors, core extracted |
| Amplifier current at the steady amplitude over its current with no signal, so the loop still has authority (transistors) | 0.10483 | 0.19437 | 0.28099 |  | at most 0.85 | transistors, core extracted |
| XIN amplitude at the end of the preset whole-circuit transient (transistors) | 0.44147 | 0.44797 | 0.45888 | V | at least 0.3 and at most 0.6 | transistors, core extracted |
| Spread (largest less smallest) of the cycle-by-cycle XIN amplitude over the last 20 us of the preset transient, over its mean (transistors) | 0.035919 | 0.035919 | 0.34797 | % | at most 1 | transistors, core extracted |
| Clock frequency of the whole circuit at the typical corner (transistors) | 25.005 | 25.005 | 25.005 | MHz | at least 25 and at most 25.03 | transistors, core extracted |
| Clock frequency of the whole circuit (transistors) | 25.005 | 25.005 | 25.005 | MHz | at least 25 and at most 25.03 | transistors, core extracted |
| Steady supply current at the highest-CL code (transistors) | 489.63 | 489.63 | 489.63 | uA | at most 500 | transistors, core extracted |
| Clock duty cycle at the smallest and largest XIN amplitude (transistors) | 50.254 | 51.001 | 52.321 | % | at least 45 and at most 55 | transistors, core extracted |
| Clock duty cycle over fixed-seed mismatch samples (transistors) | 48.632 | 50.909 | 51.669 | % | at least 45 and at most 55 | transistors, core extracted |
| Clock duty cycle of the whole circuit (transistors) | 49.731 | 50.476 | 51.658 | % | at least 45 and at most 55 | transistors, core extracted |
| Amplitude loop phase margin, worst over codes 0, 64 and 127 (model, detector and OTA from transistor benches) | 75.86 | 79.62 | 84.51 | deg | at least 50 | model |
| Reference current after a supply ramp over its forced-start value (transistors) | 1 | 1 | 1 |  | at least 0.95 and at most 1.05 | transistors, core extracted |
| Reference current after a supply step over its forced-start value (transistors) | 1 | 1 | 1 |  | at least 0.95 and at most 1.05 | transistors, core extracted |
| Frequency pulled below the mid-code frequency at the highest-CL code (model) | 53.95 | 55.95 | 57.138 | ppm | at least 50 | model |
| Frequency pulled above the mid-code frequency at the lowest-CL code (model) | 83.945 | 85.302 | 85.302 | ppm | at least 50 | model |
| Largest frequency step between adjacent codes (model) | 1.6326 | 1.6625 | 1.6771 | ppm | at most 2 | model |
| Adjacent codes whose frequency step has the wrong sign (model) | 0 | 0 | 0 |  | at most 0 | model |
| Worst frequency error after the trim search, crystals up to 20 ppm off nominal (model with the logic) | 0.42628 | 0.43892 | 0.66556 | ppm | at most 2 | model |
| Steady amplitude of the model against the transistors at the same corner | -0.00067779 | 0.091707 | 0.42022 | % | at least -10 and at most 10 | model against transistors, core extracted |
| Start-up from 1 uV to 90 % of the steady amplitude (model) | 0.85 | 0.85 | 2.238 | ms | at most 2 (stretch) | model |
| Failed checks of the self-checking trim-search bench around the model (Verilator) | 0 | 0 | 0 |  | at most 0 | Verilator |
| Checks made by the trim-search bench (Verilator) | 3276 | 3276 | 3276 |  | at least 20 | Verilator |
| Outputs unknown after reset (Icarus) | 0 | 0 | 0 |  | at most 0 | Icarus |
| Routing and DRC violations of the trim-search logic after the stock flow | 0 | 0 | 0 |  | at most 0 | OpenROAD flow |
| Worst setup slack at the slow and fast corners with a 5 % derate | 4.8873 | 4.8873 | 4.8873 | ns | at least 0 | OpenROAD flow |
| Worst hold slack at the slow and fast corners with a 5 % derate | 0.112 | 0.112 | 0.112 | ns | at least 0 | OpenROAD flow |
| Spread of the cycle-by-cycle XIN amplitude over the last 20 us at the lowest-CL code, where the loop is fastest (transistors) | 0.048543 | 0.048543 | 0.23725 | % | at most 1 | transistors, core extracted |
| Small-signal negative resistance over ESR at the highest-CL code over fixed-seed mismatch samples (transistors) | 5.7567 |  | 6.0393 |  | at least 3 | transistors, core extracted |
| Small-signal negative resistance over ESR at the highest-CL code of the lower selects, loop at its start state (transistors) | 3.4303 | 5.9013 | 7.1845 |  | at least 3 | transistors, core extracted |
| Small-signal negative resistance over ESR at SEL = 0, code 127 over fixed-seed mismatch samples (transistors) | 3.3758 |  | 3.491 |  | at least 3 | transistors, core extracted |
| XIN less XOUT at the negres bench's operating point, which only a false solution makes more than microvolts (transistors) | 1.1546e-14 | 4.6341e-12 | 4.8974e-12 | V | at most 0.05 | transistors, core extracted |
| XIN less XOUT at the negres bench's operating point over fixed-seed mismatch samples (transistors) | 1.0147e-13 |  | 3.0091e-12 | V | at most 0.05 | transistors, core extracted |
| Clock duty cycle at the lowest-CL code, at the smallest and largest XIN amplitude (transistors) | 50.074 | 50.574 | 52.197 | % | at least 45 and at most 55 | transistors, core extracted |
| Clock duty cycle at half the smallest steady XIN amplitude, as met early in start-up (transistors) | 50.387 | 50.581 | 51.307 | % | at least 40 and at most 60 | transistors, core extracted |
| Largest frequency step between adjacent codes, from the banks' load capacitance at all 128 codes and the crystal's pulling (transistors) | 1.634 | 1.6638 | 1.6783 | ppm | at most 1.8 | transistors, core extracted |
| Adjacent codes whose frequency step from the bank sweep has the wrong sign (transistors) | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| Frequency at the lowest-CL code above the mid-code frequency, from the bank sweep (transistors) | 84.001 | 85.364 | 85.364 | ppm | at least 52 | transistors, core extracted |
| Mid-code frequency above the frequency at the highest-CL code, from the bank sweep (transistors) | 53.983 | 55.987 | 57.179 | ppm | at least 52 | transistors, core extracted |
| Amplitude loop gain margin, worst over SEL = 0, code 0 and SEL = 3, codes 64 and 127 (model, detector and OTA from transistor benches) | 12.62 | 14.96 | 18.13 | dB | at least 6 | model |
| Least overlap of adjacent load selects, the frequency at code 0 of the higher select above that at code 127 of the lower, from the bank sweep at all four selects (transistors) | 17.572 | 17.877 | 18.565 | ppm | at least 10 | transistors, core extracted |
| Largest frequency step between adjacent codes within any load select, from the bank sweep at all four selects (transistors) | 1.634 | 1.6638 | 1.6783 | ppm | at most 1.8 | transistors, core extracted |
| Adjacent codes within any load select whose frequency step from the bank sweep has the wrong sign (transistors) | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| Load capacitance at SEL = 3, code 127, from the bank sweep, which a 12 pF crystal 20 ppm fast needs at low MIM (transistors) | 13.558 | 15.315 | 17.195 | pF | at least 13.45 | transistors, core extracted |
| Crystal drive level at the highest-CL code of every select, at the model's steady amplitude (model) | 86.716 | 101.73 | 122.63 | uW | at most 200 | model |
| Length of the longest trim search, selects and code, with a 25 MHz crystal (Verilator) | 1554.8 | 1554.8 | 1554.8 | ms | at most 2000 | Verilator |
<!-- end characteristics -->

The model and loop benches also give these figures, which no row bounds unless named in the table above, in the same CI run (model, parameters from transistor benches with xo_amp, xo_boost, xo_det and xo_ota extracted). The drive level is largest at SEL = 3, code 127, where the row drive_level bounds it to 200 uW.

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| small-signal start ratio at SEL = 3, code 127, -Re(Z) over ESR at full tail | 6.21 | 5.89 | 4.03 | 6.84 |  |
| drive level in the crystal at the steady amplitude, SEL = 0, code 127 | 37.2 | 43.2 | 44.0 | 32.7 | uW |
| drive level, SEL = 1, code 127 | 55.4 | 64.7 | 66.0 | 48.1 | uW |
| drive level, SEL = 2, code 127 | 76.8 | 90.0 | 92.2 | 66.0 | uW |
| drive level, SEL = 3, code 127 | 101.7 | 119.6 | 122.6 | 86.7 | uW |
| steady amplitude of the model, SEL = 3, code 127 | 0.450 | 0.443 | 0.449 | 0.461 | V |
| steady amplitude of the transistors, closed loop, SEL = 3, code 127 | 0.450 | 0.443 | 0.447 | 0.461 | V |
| amplitude loop crossover, SEL = 3, code 127 | 10.5 | 10.4 | 6.7 | 11.4 | kHz |
| amplitude loop phase margin, worst of SEL = 0 code 0 and SEL = 3 codes 64 and 127 | 79.6 | 84.5 | 83.1 | 75.9 | deg |
| amplitude loop gain margin, worst of the same | 15.0 | 18.1 | 16.8 | 12.6 | dB |
| start-up from 1 uV to 90 %, SEL = 3, code 127 | 0.85 | 0.91 | 2.24 | 2.10 | ms |

## Typical curves

The curves come from the CI run named in the characteristics table's caption. The frequency against select and code and the start-up envelope are the model's, from the bank sweep and the describing function at each corner. The steady amplitude comes from the drive bench and the clock waveform from the top bench at tt, SEL = 3, code 127, both with xo_amp, xo_boost, xo_det and xo_ota extracted. The layouts are the drawn cells of `layout/draw_core.py`.

![Frequency against select and code](trim_curve.png)

![Steady amplitude over corners and temperature](amplitude_corners.png)

![Start-up envelope](startup.png)

![XIN, XOUT and CLK](top_tt.png)

| Cell | Layout |
|---|---|
| xo_amp | ![xo_amp](layout_xo_amp.png) |
| xo_boost | ![xo_boost](layout_xo_boost.png) |
| xo_det | ![xo_det](layout_xo_det.png) |
| xo_ota | ![xo_ota](layout_xo_ota.png) |

## Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate from .noise at a forced operating point, never a measured figure. `make noise` (model/noise.py) holds the amplifier at the steady tail current of the drive bench at code 127, refers the noise between the pins to a source in series with the motional arm, applies the crystal's loaded Q (26,500), and adds the noise floors of XIN and of the clock buffer at the CLK edge. The table below is its run of 2026-12-25 outside CI, on the netlists before the load select (SEL = 0, code 127), with the core extracted and the rest schematic, and it was not run again with the select (doc/phase_noise.md gives the method, the operating points and the largest contributors).

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | RMS jitter, 12 kHz to 5 MHz |
|---|---|---|---|---|---|
| tt | -113.8 dBc/Hz | -123.0 dBc/Hz | -128.3 dBc/Hz | -128.5 dBc/Hz | 5.26 ps |
| ss_cold | -112.6 dBc/Hz | -121.6 dBc/Hz | -127.5 dBc/Hz | -129.4 dBc/Hz | 5.07 ps |
| ss_hot | -113.1 dBc/Hz | -121.7 dBc/Hz | -127.0 dBc/Hz | -128.9 dBc/Hz | 5.58 ps |
| ff_hot | -114.7 dBc/Hz | -124.2 dBc/Hz | -129.3 dBc/Hz | -127.9 dBc/Hz | 5.40 ps |

![Phase-noise estimate](phase_noise.png)

The jitter is set by the floors at the CLK edge, not by the resonator. XIN's own noise gives about 4 ps and the clock buffer about 3 ps, while the resonator's term gives 0.02 ps. Most of XIN's noise near the carrier comes from the OTA, whose output noise reaches the starving device through PSTV. Note that the estimate leaves out the large-signal swing and its time-varying noise, the closed amplitude loop, the detector's noise, supply noise and the quartz's own flicker, so the close-in figures are optimistic. A PHY whose reference must stay under 1 ps of jitter needs a lower floor than this design gives.

## Production trim

The tester trims each part once, at its own temperature and supply, with xo_trim between its reference clock and TRIM and SEL. A search first sets TRIM to 64 and measures each select over 2^18 crystal cycles, stepping SEL one value at a time, and keeps the select whose count lies nearest the target (the lower select on a tie). It returns to that select one value at a time, counts reference cycles over 2^22 crystal cycles for each code step, sets the seven bits from the MSB, and ends by measuring the final code and the next higher code and keeping the nearer.

1. Feed ref_clk from a 50 MHz reference and connect xtal_clk to CLK.
2. Set target to round(f_ref x 2^22 / f_target). For a crystal whose frequency at its specified load is 25.000000 MHz this is 8,388,608. For the bench crystal at 6 pF (f_nom = 25.018163 MHz) it is 8,382,518. One count is 0.119 ppm. The select measurements compare 16 times their count with the same target.
3. Release rst_n, and raise start at least 2 ms after the supply and CLK are up, so that the oscillator has settled. start is taken only while busy is low, and target is registered when the search starts. busy rises and done falls. Every select or code change is followed by a wait of 8192 reference cycles (164 us). The four select measurements take 10.5 ms each and the nine code measurements 167.7 ms each. The longest search, which starts at SEL = 3 and ends at SEL = 0, takes 1.555 s with a 25 MHz crystal (logic bench), and the tester should give up after 2 s, because a stopped CLK leaves busy high.
4. Record count at each count_valid pulse. When done rises, trim and sel hold the chosen code and select, and the count of the chosen code is the one recorded for it in the last two measurements.
5. Reject the part if that count lies more than 15 counts from target. With one count of measurement error and the target's rounding, 15 counts keeps the error below 2 ppm. A part that fails at SEL = 0, code 0 or at SEL = 3, code 127 has a crystal outside the trim range at this condition. Otherwise store the select and the code in the product's own non-volatile trim and drive SEL and TRIM with them.

The residual error after the search is at most half of the largest step (0.85 ppm) plus one count and the target's rounding, about 1.0 ppm in all. In the CI run the searches of the logic on each corner's table, for crystals specified at 6, 8, 10 and 12 pF and up to 20 ppm off, left at most 0.67 ppm (model with the logic, ss_hot), and the logic bench checked 3,276 select steps, trial codes and counts in 84 searches with no failure.

## Area

xo_amp, xo_boost, xo_det and xo_ota are drawn. Their areas come from signoff's extraction in the CI run. The rest of the oscillator is an estimate from the device areas of the schematics with half as much again for spacing and wiring. xo_trim is needed only while the part is trimmed, so it can live in the tester's logic or in a test block of the product instead.

| Part | Area (um2) | Source |
|---|---|---|
| xo_amp | 1,057 | drawn cell |
| xo_boost | 2,316 | drawn cell |
| xo_det | 6,911 | drawn cell |
| xo_ota | 1,255 | drawn cell |
| xo_bank1 | 19,920 | estimate |
| xo_bank2 | 25,360 | estimate |
| xo_bias | 3,630 | estimate |
| xo_buf | 2,120 | estimate |
| oscillator | about 63,000 (0.063 mm2) | estimate |
| xo_trim | 56,062 (18,998 of cells) | die of the stock flow at 30 % utilisation, CI run |

## What was verified

Every figure in the characteristics table comes from the CI run named in its caption, `signoff run signoff/graxtal.toml` on a clean clone, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high), ss_hot (1.62 V, 85 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low), with fixed-seed mismatch where a row asks for samples. The rows that name the highest-CL code run at SEL = 3, code 127, and those at code 0 at SEL = 0, code 0. The transistor rows simulate xo_amp, xo_boost, xo_det and xo_ota from their extracted layouts and xo_bias, the banks and xo_buf from their schematics with estimated wire loads. The model's rows take their parameters from transistor benches of the same netlists at the same corner.

The crossing record (doc/crossings.md), the 50-sample mismatch record (doc/mismatch.md) and the phase-noise estimate (doc/phase_noise.md) were run outside CI before the load select was added, and were not run again. With the select, the negres, bank and refstart benches were run once at the crossings, and the bank sweep is open at three of them (the README lists them). The banks, xo_bias and xo_buf are not drawn, the wires between the blocks are estimates, and no noise is simulated in transient. The trim logic's layout was routed and timed by the flow but has no LVS.
