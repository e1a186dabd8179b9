# graxtal datasheet

graxtal is a 25 MHz Pierce crystal oscillator for SKY130 that regulates its own amplitude. It is meant as the reference clock of an Ethernet or optical-link PHY. A peak detector on XIN sets the current of a class-A NMOS Pierce stage, so that the amplifier's negative resistance falls to the crystal's ESR at about 0.45 V peak instead of driving the crystal rail to rail. Two switched MIM banks set the load capacitance from a 7-bit code, and a squaring buffer turns XIN into a VDD-level clock. A separate block of synthesisable logic, xo_trim, finds the code that sets the frequency within 2 ppm on a production tester.

```
  XIN o---+-----------+-----------+--------[ xo_amp ]--------+---o XOUT
          |           |           |        gate    drain     |
     [ xo_bank1 ]  [ xo_buf ]  [ xo_det ]    ^ PSTV      [ xo_bank2 ]
      C1, TRIM        |           |          |            C2, TRIM
                      v           +--[ xo_ota ]
                     CLK         VDET, VREP

  [ xo_bias ] --> PLIM, PDET, NBIAS, POTA

  tester reference --> [ xo_trim ] <-- CLK
                           |
                           +--> TRIM[6:0]
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| XIN | analog | crystal input pin and amplifier gate |
| XOUT | analog | crystal output pin and amplifier drain |
| CLK | output | clock at VDD levels from sky130_fd_sc_hd__clkbuf_4, 100 fF of load in every bench |
| TRIM[6:0] | input | load-capacitance code at VDD levels, static while the oscillator runs; code 0 is the lowest load and the highest frequency |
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
| busy | output | high during a search |
| done | output | high from the end of a search until the next start |
| count[25:0] | output | the last measured count |
| count_valid | output | high for one reference cycle when count is new |

## Crystal and board

The design is verified with the bench model of a 25 MHz AT-cut fundamental crystal: RM = 40 Ohm, L = 6.75 mH, Cm = 6 fF and C0 = 2 pF. Each pin carries 2 pF of pad and board capacitance to VSS. Order the crystal for a load capacitance of 6 pF. The trim target f_nom is the crystal's frequency at that load (25.018163 MHz for the bench model), and the banks reach it near code 56 at tt.

A crystal with a larger motional resistance lowers the start margin in proportion. The ESR seen at the pins is RM (1 + C0/CL)^2, which is 61 to 67 Ohm at code 127 over the corners.

The load window that every corner reaches is 5.16 to 6.83 pF, so crystals specified at 8 to 12 pF can't be trimmed to their nominal frequency. The pads and board must stay within about 0.9 pF of 2 pF on each pin, because a change of a pin's capacitance moves CL by about half as much, and the trim keeps at least 15 ppm in reserve beyond a crystal 20 ppm off.

## Operation

At power-up the detector reads no amplitude, so the OTA asks for the full amplifier current, which the limiter in xo_amp caps. The oscillation grows from noise at a rate set by the small-signal negative resistance, which is at least four times the ESR at the highest-load code. As XIN's swing approaches the set-point, the OTA starves the amplifier until its large-signal negative resistance equals the ESR. The steady amplitude sits near 0.45 V peak, with the amplifier at 10 to 30 % of its start current, and stays flat over temperature because the set-point current is a sum of PTAT and CTAT currents.

CLK is valid once XIN swings more than about 15 mV. The buffer compares XIN's swing with its own reference through a 0.6 pF coupling capacitor, so its duty cycle does not depend on XIN's DC level.

TRIM sets CL. Every code step changes the frequency by at most 1.6 ppm, and the range spans more than 50 ppm each way about the mid code at every corner. A code change moves charge from the switched plates onto the pins (up to about 0.3 V on XIN for bit 6), so the frequency is not valid for about 60 us after it.

## Electrical characteristics

The table gives every row of the specification and the project's own rows, with the least value, the typical value (the median at tt) and the greatest value over the corners, codes and samples that each row runs. `make datasheet` writes it from a run of signoff/graxtal.toml.

<!-- characteristics -->
Figures of signoff run signoff/graxtal.toml -j 8 in .ci/run on a clean clone of commit c6d151c (2026-12-25, SIGNOFF PASS, 25.2 minutes for the whole of CI on 8 cores). The transistor rows simulate xo_amp, xo_det and xo_ota from their extracted layouts and xo_bias, the banks and xo_buf from their schematics.

| Parameter | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| Small-signal negative resistance over ESR at the highest-CL code, loop at its start state (transistors) | 4.0363 | 6.0118 | 6.5292 |  | at least 3 | transistors, core extracted |
| Steady XIN amplitude where the large-signal negative resistance, regulation settled, equals the ESR (transistors) | 0.44708 | 0.46672 | 0.47461 | V | at least 0.3 and at most 0.6 | transistors, core extracted |
| Steady XIN amplitude over fixed-seed mismatch samples (transistors) | 0.43925 |  | 0.49152 | V | at least 0.3 and at most 0.6 | transistors, core extracted |
| Amplifier current at the steady amplitude over its current with no signal, so the loop still has authority (transistors) | 0.092909 | 0.20572 | 0.29053 |  | at most 0.85 | transistors, core extracted |
| XIN amplitude at the end of the preset whole-circuit transient (transistors) | 0.44039 | 0.44655 | 0.45695 | V | at least 0.3 and at most 0.6 | transistors, core extracted |
| Spread (largest less smallest) of the cycle-by-cycle XIN amplitude over the last 20 us of the preset transient, over its mean (transistors) | 0.0075379 | 0.027902 | 0.26107 | % | at most 1 | transistors, core extracted |
| Clock frequency of the whole circuit at the typical corner (transistors) | 25.008 | 25.008 | 25.008 | MHz | at least 25 and at most 25.03 | transistors, core extracted |
| Clock frequency of the whole circuit (transistors) | 25.008 | 25.008 | 25.009 | MHz | at least 25 and at most 25.03 | transistors, core extracted |
| Steady supply current at the highest-CL code (transistors) | 216.2 | 216.2 | 216.2 | uA | at most 500 | transistors, core extracted |
| Clock duty cycle at the smallest and largest XIN amplitude (transistors) | 50.193 | 50.93 | 52.228 | % | at least 45 and at most 55 | transistors, core extracted |
| Clock duty cycle over fixed-seed mismatch samples (transistors) | 48.904 | 50.966 | 51.684 | % | at least 45 and at most 55 | transistors, core extracted |
| Clock duty cycle of the whole circuit (transistors) | 49.737 | 50.522 | 51.661 | % | at least 45 and at most 55 | transistors, core extracted |
| Amplitude loop phase margin, worst over codes 0, 64 and 127 (model, detector and OTA from transistor benches) | 94.83 | 94.83 | 103.5 | deg | at least 50 | model |
| Reference current after a supply ramp over its forced-start value (transistors) | 1 | 1 | 1 |  | at least 0.95 and at most 1.05 | transistors, core extracted |
| Reference current after a supply step over its forced-start value (transistors) | 1 | 1 | 1 |  | at least 0.95 and at most 1.05 | transistors, core extracted |
| Frequency pulled below the mid-code frequency at the highest-CL code (model) | 54.136 | 55.643 | 56.568 | ppm | at least 50 | model |
| Frequency pulled above the mid-code frequency at the lowest-CL code (model) | 81.221 | 81.899 | 82.316 | ppm | at least 50 | model |
| Largest frequency step between adjacent codes (model) | 1.5311 | 1.5634 | 1.5927 | ppm | at most 2 | model |
| Adjacent codes whose frequency step has the wrong sign (model) | 0 | 0 | 0 |  | at most 0 | model |
| Worst frequency error after the trim search, crystals up to 20 ppm off nominal (model with the logic) | 0.22846 | 0.44403 | 0.50356 | ppm | at most 2 | model |
| Steady amplitude of the model against the transistors at the same corner | -2.435 | -2.3277 | -1.9564 | % | at least -10 and at most 10 | model against transistors, core extracted |
| Start-up from 1 uV to 90 % of the steady amplitude (model) | 0.795 | 0.876 | 1.443 | ms | at most 2 (stretch) | model |
| Failed checks of the self-checking trim-search bench around the model (Verilator) | 0 | 0 | 0 |  | at most 0 | Verilator |
| Checks made by the trim-search bench (Verilator) | 764 | 764 | 764 |  | at least 20 | Verilator |
| Outputs unknown after reset (Icarus) | 0 | 0 | 0 |  | at most 0 | Icarus |
| Routing and DRC violations of the trim-search logic after the stock flow | 0 | 0 | 0 |  | at most 0 | OpenROAD flow |
| Worst setup slack at the slow and fast corners with a 5 % derate | 6.5444 | 6.5444 | 6.5444 | ns | at least 0 | OpenROAD flow |
| Worst hold slack at the slow and fast corners with a 5 % derate | 0.0995 | 0.0995 | 0.0995 | ns | at least 0 | OpenROAD flow |
| Spread of the cycle-by-cycle XIN amplitude over the last 20 us at the lowest-CL code, where the loop is fastest (transistors) | 0.0022311 | 0.031155 | 0.031492 | % | at most 1 | transistors, core extracted |
| Small-signal negative resistance over ESR at the highest-CL code over fixed-seed mismatch samples (transistors) | 3.7853 |  | 6.0201 |  | at least 3 | transistors, core extracted |
| Clock duty cycle at the lowest-CL code, at the smallest and largest XIN amplitude (transistors) | 50.279 | 50.858 | 52.285 | % | at least 45 and at most 55 | transistors, core extracted |
| Clock duty cycle at half the smallest steady XIN amplitude, as met early in start-up (transistors) | 50.474 | 50.666 | 51.23 | % | at least 40 and at most 60 | transistors, core extracted |
| Largest frequency step between adjacent codes, from the banks' load capacitance at all 128 codes and the crystal's pulling (transistors) | 1.5325 | 1.5647 | 1.5939 | ppm | at most 1.8 | transistors, core extracted |
| Adjacent codes whose frequency step from the bank sweep has the wrong sign (transistors) | 0 | 0 | 0 |  | at most 0 | transistors, core extracted |
| Frequency at the lowest-CL code above the mid-code frequency, from the bank sweep (transistors) | 81.289 | 81.963 | 82.375 | ppm | at least 52 | transistors, core extracted |
| Mid-code frequency above the frequency at the highest-CL code, from the bank sweep (transistors) | 54.171 | 55.682 | 56.611 | ppm | at least 52 | transistors, core extracted |
| Amplitude loop gain margin, worst over codes 0, 64 and 127 (model, detector and OTA from transistor benches) | 9.848 | 12.34 | 16.49 | dB | at least 6 | model |
<!-- end characteristics -->

The model bench also gives these figures, which no row bounds, in the same CI run (model, parameters from transistor benches with the core extracted).

| Figure | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|
| small-signal start ratio at code 127, -Re(Z) over ESR at full tail | 6.01 | 5.86 | 4.03 | 6.53 | |
| drive level in the crystal at the steady amplitude, code 127 | 31.4 | 36.7 | 36.5 | 27.3 | uW |
| steady amplitude of the model, code 127 | 0.451 | 0.447 | 0.447 | 0.460 | V |
| steady amplitude of the transistors, closed loop, code 127 | 0.462 | 0.458 | 0.456 | 0.470 | V |
| amplitude loop crossover, code 127 | 11.5 | 14.2 | 7.1 | 11.1 | kHz |
| amplitude loop phase margin, worst of codes 0, 64 and 127 | 94.8 | 103.5 | 97.4 | 96.3 | deg |
| amplitude loop gain margin, worst of codes 0, 64 and 127 | 12.3 | 9.8 | 16.5 | 15.4 | dB |

## Typical curves

The curves come from the CI run of commit f00eca3, whose figures the run of c6d151c repeated exactly. The frequency against code and the start-up envelope are the model's, from the bank sweep and the describing function at each corner. The steady amplitude comes from the drive bench and the clock waveform from the top bench at tt, both with the core extracted. The layouts are the drawn cells of `layout/draw_core.py`.

![Frequency against code](trim_curve.png)

![Steady amplitude over corners and temperature](amplitude_corners.png)

![Start-up envelope](startup.png)

![XIN, XOUT and CLK](top_tt.png)

| Cell | Layout |
|---|---|
| xo_amp | ![xo_amp](layout_xo_amp.png) |
| xo_det | ![xo_det](layout_xo_det.png) |
| xo_ota | ![xo_ota](layout_xo_ota.png) |

## Phase noise

ngspice has no periodic noise analysis, so the phase noise is an estimate from .noise at a forced operating point, never a measured figure. `make noise` (model/noise.py) holds the amplifier at the steady tail current of the drive bench at code 127, refers the noise between the pins to a source in series with the motional arm, applies the crystal's loaded Q (26,500), and adds the noise floors of XIN and of the clock buffer at the CLK edge. The table below is its run of 2026-12-25 outside CI, on the same netlists as the CI run, with the core extracted and the rest schematic (doc/phase_noise.md gives the method, the operating points and the largest contributors).

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | RMS jitter, 12 kHz to 5 MHz |
|---|---|---|---|---|---|
| tt | -113.8 dBc/Hz | -123.0 dBc/Hz | -128.3 dBc/Hz | -128.5 dBc/Hz | 5.26 ps |
| ss_cold | -112.6 dBc/Hz | -121.6 dBc/Hz | -127.5 dBc/Hz | -129.4 dBc/Hz | 5.07 ps |
| ss_hot | -113.1 dBc/Hz | -121.7 dBc/Hz | -127.0 dBc/Hz | -128.9 dBc/Hz | 5.58 ps |
| ff_hot | -114.7 dBc/Hz | -124.2 dBc/Hz | -129.3 dBc/Hz | -127.9 dBc/Hz | 5.40 ps |

![Phase-noise estimate](phase_noise.png)

The jitter is set by the floors at the CLK edge, not by the resonator. XIN's own noise gives about 4 ps and the clock buffer about 3 ps, while the resonator's term gives 0.02 ps. Most of XIN's noise near the carrier comes from the OTA, whose output noise reaches the starving device through PSTV. Note that the estimate leaves out the large-signal swing and its time-varying noise, the closed amplitude loop, the detector's noise, supply noise and the quartz's own flicker, so the close-in figures are optimistic. A PHY whose reference must stay under 1 ps of jitter needs a lower floor than this design gives.

## Production trim

The tester trims each part once, at its own temperature and supply, with xo_trim between its reference clock and TRIM. It counts reference cycles over 2^22 crystal cycles for each step, sets the seven bits from the MSB, and ends by measuring the final code and the next higher code and keeping the nearer.

1. Feed ref_clk from a 50 MHz reference and connect xtal_clk to CLK.
2. Set target to round(f_ref x 2^22 / f_target). For a crystal whose frequency at 6 pF is 25.000000 MHz this is 8,388,608. For the bench crystal (f_nom = 25.018163 MHz) it is 8,382,518. One count is 0.119 ppm.
3. Release rst_n, and raise start at least 2 ms after the supply and CLK are up, so that the oscillator has settled. start is taken only while busy is low, and target is registered when the search starts. busy rises and done falls. Each of the nine measurements waits 8192 reference cycles (164 us) after its code change and then counts for 2^22 crystal cycles (167.7 ms). A search takes 1.51 s, and the tester should give up after 2 s, because a stopped CLK leaves busy high.
4. Record count at each count_valid pulse. When done rises, trim holds the chosen code, and its count is the one recorded for that code in the last two measurements.
5. Reject the part if that count lies more than 15 counts from target. With one count of measurement error and the target's rounding, 15 counts keeps the error below 2 ppm. A part that fails at code 0 or 127 has a crystal outside the trim range at this condition. Otherwise store the code in the product's own non-volatile trim and drive TRIM with it.

The residual error after the search is at most half of the largest step (0.8 ppm) plus one count and the target's rounding, 0.98 ppm in all. In the CI run the searches of the logic on each corner's table, for crystals up to 20 ppm off, left at most 0.50 ppm (model with the logic, ss_cold), and the logic bench checked 764 trial codes and counts in 40 searches with no failure.

## Area

xo_amp, xo_det and xo_ota are drawn. Their areas come from signoff's extraction in the CI run. The rest of the oscillator is an estimate from the device areas of the schematics with half as much again for spacing and wiring. xo_trim is needed only while the part is trimmed, so it can live in the tester's logic or in a test block of the product instead.

| Part | Area (um2) | Source |
|---|---|---|
| xo_amp | 1,057 | drawn cell |
| xo_det | 6,911 | drawn cell |
| xo_ota | 1,255 | drawn cell |
| xo_bank1 | 8,660 | estimate |
| xo_bank2 | 11,360 | estimate |
| xo_bias | 3,630 | estimate |
| xo_buf | 2,120 | estimate |
| oscillator | about 35,000 (0.035 mm2) | estimate |
| xo_trim | 40,514 (14,018 of cells) | die of the stock flow at 30 % utilisation, CI run |

## What was verified

Every figure in the characteristics table comes from the CI run named in its caption, `signoff run signoff/graxtal.toml` on a clean clone, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, R and C high), ss_hot (1.62 V, 85 C, R and C high) and ff_hot (1.98 V, 85 C, R and C low), with fixed-seed mismatch where a row asks for samples. The transistor rows simulate xo_amp, xo_det and xo_ota from their extracted layouts and xo_bias, the banks and xo_buf from their schematics with estimated wire loads. The model's rows take their parameters from transistor benches of the same netlists at the same corner. The logic's rows come from Verilator, Icarus and the stock OpenROAD flow. The same CI run passed signoff/core.toml (DRC, LVS and extraction of the drawn cells), and caught the four planted faults: the OTA's inputs exchanged in schematic and layout (loop_pm), a search that keeps bit 3 (logic_bench), the reference's start-up branch open (ref_step and ref_ramp), and the OTA pair's drains exchanged in the layout (LVS).

The crossing record (doc/crossings.md), the 50-sample mismatch record (doc/mismatch.md) and the phase-noise estimate (doc/phase_noise.md) were run outside CI. The banks, xo_bias and xo_buf are not drawn, the wires between the blocks are estimates, and no noise is simulated in transient. The trim logic's layout was routed and timed by the flow but has no LVS.
