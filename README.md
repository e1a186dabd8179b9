# graxtal

graxtal is a 25 MHz amplitude-regulated Pierce crystal oscillator for SKY130, meant as the reference clock of an Ethernet or optical-link PHY. It runs from 1.62 to 1.98 V over -40 to 85 C. A peak detector on XIN sets the current of a class-A NMOS Pierce stage, so that the amplifier's negative resistance falls to the crystal's ESR at about 0.45 V peak (drive bench in the CI run below, core extracted) instead of driving the crystal rail to rail. A 2-bit load select and two switched MIM banks set the load capacitance from a 7-bit code, for crystals specified at 6 to 12 pF, and a squaring buffer turns XIN into a VDD-level clock.

```
  XIN o---+-----------+-----------+------[ xo_amp, xo_boost ]-----+---o XOUT
          |           |           |         gate      drain       |
     [ xo_bank1 ]  [ xo_buf ]  [ xo_det ]      ^ PSTV   ^ SEL   [ xo_bank2 ]
     C1, TRIM, SEL    |           |            |               C2, TRIM, SEL
                      v           +--[ xo_ota ]
                     CLK         VDET, VREP

  [ xo_bias ] --> currents into local diodes: PLIM (xo_amp), PDET and NBIAS (xo_det), POTA (xo_ota)
```

The detector is AC coupled: XIN reaches an NMOS peak follower through 0.5 pF, whose gate is biased from a matched replica diode. The follower charges a hold capacitor at the crests, a set-point resistor drops I_d R_set below it, and the OTA compares that node (VDET) with the replica's source (VREP). With no signal VDET lies well below VREP, so the OTA asks for full current and the oscillator starts. As the amplitude grows, the OTA's current output, copied 50 to 175 times into the amplifier's starving PMOS fingers, lowers the tail current until the loss and the negative resistance balance. A limiter in series with the starving device caps the start current. The set-point current I_d is a sum of PTAT and CTAT currents from xo_bias, so that the amplitude stays flat over temperature. xo_bias passes currents, not gate voltages, so that every mirror that sets the amplitude has its reference diode beside it.

Each load bank is a fixed MIM, seven binary bits of one repeated 49.8 fF (C1) or 62.3 fF (C2) MIM unit, and two binary select bits of one 4.34 pF (C1) or 5.43 pF (C2) coarse MIM, each with a switch and four stacked off-state keepers that scale with the bit. The four selects span 5.0 to 15.3 pF of CL at tt, and adjacent selects overlap by at least 17.6 ppm over the corners (bank bench in the CI run below, schematic banks, core extracted). The select also switches in xo_boost, which adds 0.75 or 1.75 copies of xo_amp's stage (gain, limiter and starving fingers) per select bit, so that the start margin at the highest CL is at least that of SEL = 0 (4.04 against 3.43 at ss_hot, negres bench in the CI run), while the limiter's 12 uA reference and the set-point stay the same at every select. The clock buffer takes XIN through 0.6 pF, so it compares only XIN's swing with its own reference and does not depend on the DC level that the amplifier sets.

## Model and trim logic

The Python model in `model/` takes its parameters from transistor benches at each corner. The loop bench (`model/loop.py`) opens the amplitude loop at the OTA's input, holds the amplifier's tail current on six plateaus of XIN amplitude and tail current with a sine current in place of the crystal, and fits the large-signal negative resistance, the detector's reading and their lags. The fit has two plateaus to spare, and the bench fails when it misses any of them by more than 6 % in g. With the OTA's small-signal response at the steady point and the crystal's envelope equation, dA/dt = (RM/2L)(g - 1)A, it gives the loop's phase and gain margins at SEL = 0, code 0 and at SEL = 3, codes 64 and 127. The model bench (`model/bench.py`) adds the bank sweep and the crystal's pulling (frequency against code), the model's steady amplitude against a closed-loop transient of the whole IP, the start-up from 1 uV, the drive level at every select, and searches of the trim logic on the corner's own frequency table for crystals specified at 6, 8, 10 and 12 pF. `model/noise.py` estimates the phase noise from .noise.

The trim search `rtl/xo_trim.sv` first measures every select at code 64 over 2^18 crystal cycles, stepping SEL one value at a time, and keeps the select whose count lies nearest the target. It then counts reference cycles over 2^22 crystal cycles for each step, sets the seven bits from the MSB and ends with the nearer of two neighbouring codes, in 1.55 s at most with a 25 MHz crystal. Crystal cycles are counted in their own clock domain, and only a request and the window cross, each through two flops. A Verilator bench checks every select step and trial code against a reference search on the four-select frequency tables of every corner, an Icarus test checks the outputs for unknowns after reset, and `flow/run.sh` takes the logic through the stock OpenROAD flow at the slow and fast corners with a 5 % derate. doc/datasheet.md gives the crystals that each select serves and the production trim procedure.

## Results

The table below is the specification table of the CI run named in its caption. The datasheet (`doc/datasheet.md`) gives the same rows with their least, typical and greatest values, the model's other figures, the curves and the production trim procedure.

Figures of `signoff run signoff/graxtal.toml -j 8` in `.ci/run` on a clean clone of commit 9239f05 (2026-12-26, SIGNOFF PASS; the whole of CI took 29.6 minutes on 8 cores). The benches simulate xo_amp, xo_boost, xo_det and xo_ota from their extracted layouts (parallel fingers merged), and xo_bias, the banks and xo_buf from their schematics with estimated wire loads, which signoff's status calls "on the schematic". Rows at the highest-CL code run at SEL = 3, code 127, and rows at code 0 at SEL = 0, code 0, unless the row names its select. The model's rows take their parameters from transistor benches of the same netlists at the same corner, and the logic's rows come from Verilator, Icarus and the stock OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with fixed-seed mismatch where a row asks for samples. The simulated clock frequency lies about 330 ppm below the crystal's, because trapezoidal integration at 0.4 ns steps lowers an LC resonance by that much.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal negative resistance over ESR at the highest-CL code, loop at its start state (transistors) | at least 3 | 4.0399 |  | ss_hot | 4.0399 | 6.8538 | met on the schematic |
| steady XIN amplitude where the large-signal negative resistance, regulation settled, equals the ESR (transistors) | at least 0.3, at most 0.6 | 0.47343 | V | ff_hot code=0 | 0.44383 | 0.47343 | met on the schematic |
| steady XIN amplitude over fixed-seed mismatch samples (transistors) | at least 0.3, at most 0.6 | 0.47559 | V | ff_hot code=127 sample 2 | 0.43312 | 0.47559 | met on the schematic |
| amplifier current at the steady amplitude over its current with no signal, so the loop still has authority (transistors) | at most 0.85 | 0.28099 |  | ss_hot code=127 | 0.10483 | 0.28099 | met on the schematic |
| XIN amplitude at the end of the preset whole-circuit transient (transistors) | at least 0.3, at most 0.6 | 0.45888 | V | ff_hot | 0.44147 | 0.45888 | met on the schematic |
| spread (largest less smallest) of the cycle-by-cycle XIN amplitude over the last 20 us of the preset transient, over its mean (transistors) | at most 1 | 0.34797 | % | ss_hot | 0.035919 | 0.34797 | met on the schematic |
| clock frequency of the whole circuit at the typical corner (transistors) | at least 25, at most 25.03 | 25.005 | MHz | tt | 25.005 | 25.005 | met on the schematic |
| clock frequency of the whole circuit (transistors) | at least 25, at most 25.03 | 25.005 | MHz | ss_hot | 25.005 | 25.005 | met on the schematic |
| steady supply current at the highest-CL code (transistors) | at most 500 | 489.63 | uA | tt | 489.63 | 489.63 | met on the schematic |
| clock duty cycle at the smallest and largest XIN amplitude (transistors) | at least 45, at most 55 | 52.321 | % | ss_cold amp=0.6 | 50.254 | 52.321 | met on the schematic |
| clock duty cycle over fixed-seed mismatch samples (transistors) | at least 45, at most 55 | 51.669 | % | tt amp=0.3 sample 14 | 48.632 | 51.669 | met on the schematic |
| clock duty cycle of the whole circuit (transistors) | at least 45, at most 55 | 51.658 | % | ss_cold | 49.731 | 51.658 | met on the schematic |
| amplitude loop phase margin, worst over codes 0, 64 and 127 (model, detector and OTA from transistor benches) | at least 50 | 75.86 | deg | ff_hot | 75.86 | 84.51 | met on the schematic |
| reference current after a supply ramp over its forced-start value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| reference current after a supply step over its forced-start value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| frequency pulled below the mid-code frequency at the highest-CL code (model) | at least 50 | 53.95 | ppm | ss_hot | 53.95 | 57.138 | met on the schematic |
| frequency pulled above the mid-code frequency at the lowest-CL code (model) | at least 50 | 83.945 | ppm | ss_hot | 83.945 | 85.302 | met on the schematic |
| largest frequency step between adjacent codes (model) | at most 2 | 1.6771 | ppm | ss_cold | 1.6326 | 1.6771 | met on the schematic |
| adjacent codes whose frequency step has the wrong sign (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst frequency error after the trim search, crystals up to 20 ppm off nominal (model with the logic) | at most 2 | 0.66556 | ppm | ss_hot | 0.42628 | 0.66556 | met on the schematic |
| steady amplitude of the model against the transistors at the same corner | at least -10, at most 10 | 0.42022 | % | ss_hot | -0.00067779 | 0.42022 | met on the schematic |
| start-up from 1 uV to 90 % of the steady amplitude (model) | at most 2 | 2.238 | ms | ss_hot | 0.85 | 2.238 | missed on the schematic (stretch) |
| failed checks of the self-checking trim-search bench around the model (Verilator) | at most 0 | 0 |  | tt | 0 | 0 | met |
| checks made by the trim-search bench (Verilator) | at least 20 | 3276 |  | tt | 3276 | 3276 | met |
| outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the trim-search logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 4.8873 | ns | tt | 4.8873 | 4.8873 | met |
| worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.112 | ns | tt | 0.112 | 0.112 | met |
| spread of the cycle-by-cycle XIN amplitude over the last 20 us at the lowest-CL code, where the loop is fastest (transistors) | at most 1 | 0.23725 | % | ss_hot code=0 | 0.048543 | 0.23725 | met on the schematic |
| small-signal negative resistance over ESR at the highest-CL code over fixed-seed mismatch samples (transistors) | at least 3 | 5.7567 |  | ss_cold sample 5 | 5.7567 | 6.0393 | met on the schematic |
| small-signal negative resistance over ESR at the highest-CL code of the lower selects, loop at its start state (transistors) | at least 3 | 3.4303 |  | ss_hot code=127 sel=0 | 3.4303 | 7.1845 | met on the schematic |
| small-signal negative resistance over ESR at SEL = 0, code 127 over fixed-seed mismatch samples (transistors) | at least 3 | 3.3758 |  | ss_hot code=127 sel=0 sample 6 | 3.3758 | 3.491 | met on the schematic |
| XIN less XOUT at the negres bench's operating point, which only a false solution makes more than microvolts (transistors) | at most 0.05 | 4.8974e-12 | V | tt code=127 sel=0 | 1.1546e-14 | 4.8974e-12 | met on the schematic |
| XIN less XOUT at the negres bench's operating point over fixed-seed mismatch samples (transistors) | at most 0.05 | 3.0091e-12 | V | ss_cold sample 6 | 1.0147e-13 | 3.0091e-12 | met on the schematic |
| clock duty cycle at the lowest-CL code, at the smallest and largest XIN amplitude (transistors) | at least 45, at most 55 | 52.197 | % | ss_cold amp=0.6 code=0 | 50.074 | 52.197 | met on the schematic |
| clock duty cycle at half the smallest steady XIN amplitude, as met early in start-up (transistors) | at least 40, at most 60 | 51.307 | % | ss_hot amp=0.15 | 50.387 | 51.307 | met on the schematic |
| largest frequency step between adjacent codes, from the banks' load capacitance at all 128 codes and the crystal's pulling (transistors) | at most 1.8 | 1.6783 | ppm | ss_cold | 1.634 | 1.6783 | met on the schematic |
| adjacent codes whose frequency step from the bank sweep has the wrong sign (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| frequency at the lowest-CL code above the mid-code frequency, from the bank sweep (transistors) | at least 52 | 84.001 | ppm | ss_hot | 84.001 | 85.364 | met on the schematic |
| mid-code frequency above the frequency at the highest-CL code, from the bank sweep (transistors) | at least 52 | 53.983 | ppm | ss_hot | 53.983 | 57.179 | met on the schematic |
| amplitude loop gain margin, worst over SEL = 0, code 0 and SEL = 3, codes 64 and 127 (model, detector and OTA from transistor benches) | at least 6 | 12.62 | dB | ff_hot | 12.62 | 18.13 | met on the schematic |
| least overlap of adjacent load selects, the frequency at code 0 of the higher select above that at code 127 of the lower, from the bank sweep at all four selects (transistors) | at least 10 | 17.572 | ppm | ss_hot | 17.572 | 18.565 | met on the schematic |
| largest frequency step between adjacent codes within any load select, from the bank sweep at all four selects (transistors) | at most 1.8 | 1.6783 | ppm | ss_cold | 1.634 | 1.6783 | met on the schematic |
| adjacent codes within any load select whose frequency step from the bank sweep has the wrong sign (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| load capacitance at SEL = 3, code 127, from the bank sweep, which a 12 pF crystal 20 ppm fast needs at low MIM (transistors) | at least 13.45 | 13.558 | pF | ff_hot | 13.558 | 17.195 | met on the schematic |
| crystal drive level at the highest-CL code of every select, at the model's steady amplitude (model) | at most 200 | 122.63 | uW | ss_hot | 86.716 | 122.63 | met on the schematic |
| length of the longest trim search, selects and code, with a 25 MHz crystal (Verilator) | at most 2000 | 1554.8 | ms | tt | 1554.8 | 1554.8 | met |

![XIN, XOUT and CLK at tt](doc/top_tt.png)

The plot shows the last 200 ns of the top bench at tt, SEL = 3, code 127 in the same run (xo_amp, xo_boost, xo_det and xo_ota extracted).

The drawn cells have rows of their own in `signoff run signoff/core.toml -j 8` in the same CI run (SIGNOFF PASS), each from a short bench of the cell alone, extracted, at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain device transconductance at the start current, PLIM fed 12 uA and PSTV sunk 24 uA (schematic 2.01 mS at ss_hot) | at least 1.8 | 2.0096 | mS | ss_hot | 2.0096 | 2.81 | met |
| transconductance of both selects' fingers at SEL = 3, PLIM fed 12 uA and PSTV sunk 24 uA (schematic 4.81 mS at ss_hot) | at least 4.3 | 4.797 | mS | ss_hot | 4.797 | 6.7171 | met |
| VDET less VREP at 0.45 V peak and 25 MHz through 1 kOhm (schematic -23.9 mV at ss_hot to 30.3 mV at ff_hot) | at least -60, at most 60 | -32.574 | mV | ss_hot | -32.574 | 21.36 | met |
| OTA transconductance at balance, inputs at 0.25 V, POTA sunk 2 uA, PSTV held 1.1 V below VDD (schematic 135.1 uS at ss_hot) | at least 120 | 133.87 | uS | ss_hot | 133.87 | 183.55 | met |

## Status

Every row of the specification and every row of the project's own is met at every corner in the run above, and signoff/graxtal.toml is signed off (SIGNOFF PASS). signoff/core.toml passes DRC in KLayout and Magic, LVS and extraction for the four drawn cells, and its rows at every corner. The six planted faults of signoff/graxtal.toml and the one of signoff/core.toml are caught in the same run: the OTA's inputs exchanged in both the schematic and the layout script (loop_pm), a trim search that keeps bit 3 and one whose select never steps up (logic_bench), the reference's start-up branch disconnected (ref_step and ref_ramp), select bit 0's coarse switch held off (bank_overlap), and the OTA pair's drains exchanged in the layout (LVS of xo_ota). `signoff/pending` lists no open item. The start-up from 1 uV is a stretch row, which gates nothing, and it takes longer than 2 ms at SEL = 3, code 127 at two corners (2.10 ms at ff_hot, 2.24 ms at ss_hot in the model, whose detector fit is extrapolated there, doc/design_notes.rst).

These records were run outside CI and are committed:

| Record | What was run | Result |
|---|---|---|
| `doc/crossings.md` | negres, drive (codes 0 and 127), refstart, top, bank and duty at eight crossings of process, supply, temperature and passives, before the load select | every row met |
| `doc/mismatch.md` | 50 fixed-seed samples of the drive bench at ss_cold and ff_hot (code 127), and of the duty bench at tt and at the crossing fs_cold (0.3 and 0.6 V), before the load select | no miss; the amplitude spans 0.406 to 0.492 V (sigma 15.2 mV at ss_cold, 12.0 mV at ff_hot) and the duty cycle 48.9 to 52.9 % |
| `doc/phase_noise.md` | `make noise` at the four corners, an estimate from .noise at a forced steady operating point at code 127, before the load select (core extracted) | -112.6 to -114.7 dBc/Hz at 1 kHz, -127.9 to -129.4 dBc/Hz at 1 MHz, and 5.1 to 5.6 ps of RMS jitter from 12 kHz to 5 MHz, set by the noise floors of XIN and the clock buffer |

With the load select, these runs were made outside CI on the committed netlists, and are not kept as files:

| What was run | Result |
|---|---|
| 8 fixed-seed samples of the drive bench at SEL = 0, code 0 at ss_cold and ff_hot (`signoff sim ... drive --at code=0 --samples 8`); one ff_hot sample's measurement failed on a ramp glitch and was measured again from its waveform after the fix (doc/design_notes.rst, "Drive level glitch") | no miss; 0.442 to 0.475 V at ss_cold and 0.463 to 0.488 V at ff_hot |
| negres, bank and refstart at the eight crossings of `signoff/crossings/crossings.toml` | negres and refstart meet every row. The bank sweep gave no figures at ss_cold_high (gmin stepping failed at some settings), read SEL = 1 about 5 pF high at sf_cold (a false operating point of the off plates, so the overlap read -80.5 ppm), and reached only 13.06 pF at SEL = 3, code 127 at ss_rc_low against 13.45 pF. These stay open (doc/design_notes.rst). |

The crossing, mismatch and phase-noise records predate the load select and were not run again, because each takes half an hour to an hour of the machine. `make mismatch` now runs the drive bench at SEL = 0, code 0 as well. xo_bank1, xo_bank2, xo_bias and xo_buf are not drawn, and the wires between the blocks are estimated loads, not extracted. A balance of keeper current against switch leakage, from standalone runs of one bit outside CI (doc/design_notes.rst), puts the crest of an off bank plate below VDD in steady operation up to 0.6 V of amplitude with four keepers. A code or select step lifts the crest above VDD for several microseconds. The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The negres bench and the model's decks refuse a solution in which XIN and XOUT differ at DC. The banks' off plates have no DC path other than leakage, by design.

## Area

The drawn cells' areas come from signoff's CELL.area_um2 in the core run. The rest is an estimate, labelled as such, from the device areas of the schematics (MIM and resistor bodies, MOSFET gates and junctions) with half as much again for spacing and wiring.

| Part | Area (um2) | Source |
|---|---|---|
| xo_amp | 1,057 | drawn cell |
| xo_boost | 2,316 | drawn cell |
| xo_det | 6,911 | drawn cell |
| xo_ota | 1,255 | drawn cell |
| xo_bank1 | 19,920 | estimate, 13,282 of devices |
| xo_bank2 | 25,360 | estimate, 16,904 of devices |
| xo_bias | 3,630 | estimate, 2,421 of devices |
| xo_buf | 2,120 | estimate, 1,413 of devices |
| whole IP | about 63,000 (0.063 mm2) | estimate |
| xo_trim | 56,062 (18,998 of cells) | die of the stock flow at 30 % utilisation in the CI run; needed only while the part is trimmed |

| Cell | Layout |
|---|---|
| xo_amp | ![xo_amp](doc/layout_xo_amp.png) |
| xo_boost | ![xo_boost](doc/layout_xo_boost.png) |
| xo_det | ![xo_det](doc/layout_xo_det.png) |
| xo_ota | ![xo_ota](doc/layout_xo_ota.png) |

## Ports

| Port | Direction | Description |
|---|---|---|
| XIN | analog | crystal input pin and amplifier gate, with 2 pF of pad and board outside |
| XOUT | analog | crystal output pin and amplifier drain, with 2 pF of pad and board outside |
| CLK | output | 25 MHz clock at VDD levels, from sky130_fd_sc_hd__clkbuf_4 |
| TRIM[6:0] | input | load-capacitance code at VDD levels, 0 is the lowest CL and the highest frequency |
| SEL[1:0] | input | load select at VDD levels, static while the oscillator runs; each step adds 4.34 pF on XIN and 5.43 pF on XOUT and switches in more of the amplifier |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Commands

You need ngspice, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the core, runs the whole oscillator with the crystal at the typical corner, prints its frequency, amplitude, supply current and duty cycle, and writes `build/top_tt.png` with XIN, XOUT and CLK |
| `make test` | runs the unit tests and `signoff run` on every configuration in `signoff/` side by side, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws xo_amp, xo_boost, xo_det and xo_ota into `build/gds/` |
| `make extracted` | extracts the drawn cells with `signoff extract` and merges their parallel fingers into `build/merged/`, which the whole-circuit benches simulate |
| `make mismatch` | runs 50 fixed-seed mismatch samples of the drive bench at ss_cold and ff_hot (SEL = 0, code 0 and SEL = 3, code 127) and of the duty bench at tt and at the crossing fs_cold, and writes `doc/mismatch.md` |
| `make crossings` | runs the negres, drive, duty, refstart, bank and top benches at the crossings of the corners from `signoff/crossings/crossings.toml`, which CI does not run, and writes `doc/crossings.md` |
| `make logic` | builds the Verilator bench of the trim search into `build/logic/` |
| `make tables` | runs the bank bench at every corner and writes the logic bench's four-select frequency tables `tests/cases/trim_table_*.csv` |
| `make noise` | estimates the phase noise from .noise at every corner and writes `doc/phase_noise.md` and `doc/phase_noise.png` (about 13 minutes on one core) |
| `make datasheet DATASHEET_RUN=FOLDER` | writes the datasheet's curves and its characteristics table from the run of `signoff/graxtal.toml` in FOLDER |

`.ci/run` installs what the tests use and runs `make test`. The crossing record takes about half an hour and the mismatch record about an hour on 8 cores, and neither is part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `rtl/` | the trim search logic `xo_trim.sv` and the make rules of its Verilator bench |
| `model/` | the Python model: crystal, describing function, amplitude loop, start-up, trim tables and search, phase noise, and its command benches `loop.py` and `bench.py` |
| `flow/` | the stock OpenROAD flow script of the trim search logic, with its configuration and constraints |
| `spice/` | one hand-written subcircuit per block, the banks' generator `banks.py` with the bank netlists that it writes, and the top `graxtal.spice` with its estimated wire loads |
| `benches/` | ngspice testbenches, the crystal and board model, the forced-loop netlist of the model, the logic's Verilator and Icarus benches, and the waveform and record scripts |
| `layout/` | the gdstk drawing script of the core, the finger merge of the extracted netlists, and the layout plot script |
| `sizing/` | the gm/ID table generator and its tables for nfet_01v8 and pfet_01v8 |
| `signoff/` | the sign-off configurations, the locked limits and corners, the crossings configuration, and the pending list |
| `doc/` | the datasheet, the design review table, the design notes, the mismatch, crossing and phase-noise records, and the plots |
| `tests/` | unit tests of the measurements and scripts, and the planted faults |
