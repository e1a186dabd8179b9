# graxtal

graxtal is a 25 MHz amplitude-regulated Pierce crystal oscillator for SKY130, meant as the reference clock of an Ethernet or optical-link PHY. It runs from 1.62 to 1.98 V over -40 to 85 C. A peak detector on XIN sets the current of a class-A NMOS Pierce stage, so that the amplifier's negative resistance falls to the crystal's ESR at about 0.46 V peak (drive bench in the CI run below, extracted core) instead of driving the crystal rail to rail. Two switched MIM banks set the load capacitance from a 7-bit code, and a squaring buffer turns XIN into a VDD-level clock.

```
  XIN o---+-----------+-----------+--------[ xo_amp ]--------+---o XOUT
          |           |           |        gate    drain     |
     [ xo_bank1 ]  [ xo_buf ]  [ xo_det ]    ^ PSTV      [ xo_bank2 ]
      C1, TRIM        |           |          |            C2, TRIM
                      v           +--[ xo_ota ]
                     CLK         VDET, VREP

  [ xo_bias ] --> currents into local diodes: PLIM (xo_amp), PDET and NBIAS (xo_det), POTA (xo_ota)
```

The detector is AC coupled: XIN reaches an NMOS peak follower through 0.5 pF, whose gate is biased from a matched replica diode. The follower charges a hold capacitor at the crests, a set-point resistor drops I_d R_set below it, and the OTA compares that node (VDET) with the replica's source (VREP). With no signal VDET lies well below VREP, so the OTA asks for full current and the oscillator starts. As the amplitude grows, the OTA's current output, copied 50 times into the amplifier's starving PMOS, lowers the tail current until the loss and the negative resistance balance. A limiter in series with the starving device caps the start current. The set-point current I_d is a sum of PTAT and CTAT currents from xo_bias, so that the amplitude stays flat over temperature. xo_bias passes currents, not gate voltages, so that every mirror that sets the amplitude has its reference diode beside it.

Each load bank is a fixed MIM and seven binary bits of one repeated 42.7 fF (C1) or 53.5 fF (C2) MIM unit, with a switch and off-state keepers that scale with the bit. The clock buffer takes XIN through 0.6 pF, so it compares only XIN's swing with its own reference and does not depend on the DC level that the amplifier sets.

## Model and trim logic

The Python model in `model/` takes its parameters from transistor benches at each corner. The loop bench (`model/loop.py`) opens the amplitude loop at the OTA's input, holds the amplifier's tail current on four plateaus of XIN amplitude and tail current with a sine current in place of the crystal, and fits the large-signal negative resistance, the detector's reading and their lags. With the OTA's small-signal response at the steady point and the crystal's envelope equation, dA/dt = (RM/2L)(g - 1)A, it gives the loop's phase and gain margins at codes 0, 64 and 127. The model bench (`model/bench.py`) adds the bank sweep and the crystal's pulling (frequency against code), the model's steady amplitude against a closed-loop transient of the whole IP, the start-up from 1 uV, the drive level, and searches of the trim logic on the corner's own frequency table. `model/noise.py` estimates the phase noise from .noise.

The trim search `rtl/xo_trim.sv` counts reference cycles over 2^22 crystal cycles for each step, sets the seven bits from the MSB and ends with the nearer of two neighbouring codes. Crystal cycles are counted in their own clock domain, and only a request and the window cross, each through two flops. A Verilator bench checks every trial code against a reference search on the frequency tables of every corner, an Icarus test checks the outputs for unknowns after reset, and `flow/run.sh` takes the logic through the stock OpenROAD flow at the slow and fast corners with a 5 % derate. The crystal is specified at 6 pF, and doc/datasheet.md gives the production trim procedure.

## Results

The table below is the specification table of the CI run named in its caption. The datasheet (`doc/datasheet.md`) gives the same rows with their least, typical and greatest values, the model's other figures, the curves and the production trim procedure.

Figures of `signoff run signoff/graxtal.toml -j 8` in `.ci/run` on a clean clone of commit c6d151c (2026-12-25, SIGNOFF PASS; the whole of CI took 25.2 minutes on 8 cores; the run of f00eca3 gave the same table in 26.7 minutes). The benches simulate xo_amp, xo_det and xo_ota from their extracted layouts (parallel fingers merged), and xo_bias, the banks and xo_buf from their schematics with estimated wire loads. The model's rows take their parameters from transistor benches of the same netlists at the same corner, and the logic's rows come from Verilator, Icarus and the stock OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with fixed-seed mismatch where a row asks for samples. The simulated clock frequency lies about 330 ppm below the crystal's, because trapezoidal integration at 0.4 ns steps lowers an LC resonance by that much.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal negative resistance over ESR at the highest-CL code, loop at its start state (transistors) | at least 3 | 4.0363 |  | ss_hot | 4.0363 | 6.5292 | met, core extracted |
| steady XIN amplitude where the large-signal negative resistance, regulation settled, equals the ESR (transistors) | at least 0.3, at most 0.6 | 0.47461 | V | ff_hot code=0 | 0.44708 | 0.47461 | met, core extracted |
| steady XIN amplitude over fixed-seed mismatch samples (transistors) | at least 0.3, at most 0.6 | 0.49152 | V | ff_hot code=127 sample 4 | 0.43925 | 0.49152 | met, core extracted |
| amplifier current at the steady amplitude over its current with no signal, so the loop still has authority (transistors) | at most 0.85 | 0.29053 |  | ss_hot code=127 | 0.092909 | 0.29053 | met, core extracted |
| XIN amplitude at the end of the preset whole-circuit transient (transistors) | at least 0.3, at most 0.6 | 0.44039 | V | ss_cold | 0.44039 | 0.45695 | met, core extracted |
| spread (largest less smallest) of the cycle-by-cycle XIN amplitude over the last 20 us of the preset transient, over its mean (transistors) | at most 1 | 0.26107 | % | ss_hot | 0.0075379 | 0.26107 | met, core extracted |
| clock frequency of the whole circuit at the typical corner (transistors) | at least 25, at most 25.03 | 25.008 | MHz | tt | 25.008 | 25.008 | met, core extracted |
| clock frequency of the whole circuit (transistors) | at least 25, at most 25.03 | 25.008 | MHz | ss_cold | 25.008 | 25.009 | met, core extracted |
| steady supply current at the highest-CL code (transistors) | at most 500 | 216.2 | uA | tt | 216.2 | 216.2 | met, core extracted |
| clock duty cycle at the smallest and largest XIN amplitude (transistors) | at least 45, at most 55 | 52.228 | % | ss_cold amp=0.6 | 50.193 | 52.228 | met, core extracted |
| clock duty cycle over fixed-seed mismatch samples (transistors) | at least 45, at most 55 | 51.684 | % | tt amp=0.3 sample 6 | 48.904 | 51.684 | met, core extracted |
| clock duty cycle of the whole circuit (transistors) | at least 45, at most 55 | 51.661 | % | ss_cold | 49.737 | 51.661 | met, core extracted |
| amplitude loop phase margin, worst over codes 0, 64 and 127 (model, detector and OTA from transistor benches) | at least 50 | 94.83 | deg | tt | 94.83 | 103.5 | met, core extracted |
| reference current after a supply ramp over its forced-start value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met, core extracted |
| reference current after a supply step over its forced-start value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met, core extracted |
| frequency pulled below the mid-code frequency at the highest-CL code (model) | at least 50 | 54.136 | ppm | ss_hot | 54.136 | 56.568 | met, core extracted |
| frequency pulled above the mid-code frequency at the lowest-CL code (model) | at least 50 | 81.221 | ppm | ff_hot | 81.221 | 82.316 | met, core extracted |
| largest frequency step between adjacent codes (model) | at most 2 | 1.5927 | ppm | ss_cold | 1.5311 | 1.5927 | met, core extracted |
| adjacent codes whose frequency step has the wrong sign (model) | at most 0 | 0 |  | tt | 0 | 0 | met, core extracted |
| worst frequency error after the trim search, crystals up to 20 ppm off nominal (model with the logic) | at most 2 | 0.50356 | ppm | ss_cold | 0.22846 | 0.50356 | met, core extracted |
| steady amplitude of the model against the transistors at the same corner | at least -10, at most 10 | -2.435 | % | ss_cold | -2.435 | -1.9564 | met, core extracted |
| start-up from 1 uV to 90 % of the steady amplitude (model) | at most 2 | 1.443 | ms | ss_hot | 0.795 | 1.443 | met on the schematic (stretch) |
| failed checks of the self-checking trim-search bench around the model (Verilator) | at most 0 | 0 |  | tt | 0 | 0 | met |
| checks made by the trim-search bench (Verilator) | at least 20 | 764 |  | tt | 764 | 764 | met |
| outputs unknown after reset (Icarus) | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the trim-search logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 6.5444 | ns | tt | 6.5444 | 6.5444 | met |
| worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.0995 | ns | tt | 0.0995 | 0.0995 | met |
| spread of the cycle-by-cycle XIN amplitude over the last 20 us at the lowest-CL code, where the loop is fastest (transistors) | at most 1 | 0.031492 | % | ss_cold code=0 | 0.0022311 | 0.031492 | met, core extracted |
| small-signal negative resistance over ESR at the highest-CL code over fixed-seed mismatch samples (transistors) | at least 3 | 3.7853 |  | ss_cold sample 8 | 3.7853 | 6.0201 | met, core extracted |
| clock duty cycle at the lowest-CL code, at the smallest and largest XIN amplitude (transistors) | at least 45, at most 55 | 52.285 | % | ss_cold amp=0.6 code=0 | 50.279 | 52.285 | met, core extracted |
| clock duty cycle at half the smallest steady XIN amplitude, as met early in start-up (transistors) | at least 40, at most 60 | 51.23 | % | ss_hot amp=0.15 | 50.474 | 51.23 | met, core extracted |
| largest frequency step between adjacent codes, from the banks' load capacitance at all 128 codes and the crystal's pulling (transistors) | at most 1.8 | 1.5939 | ppm | ss_cold | 1.5325 | 1.5939 | met, core extracted |
| adjacent codes whose frequency step from the bank sweep has the wrong sign (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met, core extracted |
| frequency at the lowest-CL code above the mid-code frequency, from the bank sweep (transistors) | at least 52 | 81.289 | ppm | ff_hot | 81.289 | 82.375 | met, core extracted |
| mid-code frequency above the frequency at the highest-CL code, from the bank sweep (transistors) | at least 52 | 54.171 | ppm | ss_hot | 54.171 | 56.611 | met, core extracted |
| amplitude loop gain margin, worst over codes 0, 64 and 127 (model, detector and OTA from transistor benches) | at least 6 | 9.848 | dB | ss_cold | 9.848 | 16.49 | met, core extracted |

![XIN, XOUT and CLK at tt](doc/top_tt.png)

The plot shows the last 200 ns of the top bench at tt in the same run (extracted core).

The drawn cells have rows of their own in `signoff run signoff/core.toml -j 8` in the same CI run (SIGNOFF PASS), each from a short bench of the cell alone, extracted, at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain device transconductance at the start current, PLIM fed 12 uA and PSTV sunk 24 uA (schematic 2.01 mS at ss_hot) | at least 1.8 | 2.0096 | mS | ss_hot | 2.0096 | 2.81 | met, extracted |
| VDET less VREP at 0.45 V peak and 25 MHz through 1 kOhm (schematic -23.9 mV at ss_hot to 30.3 mV at ff_hot) | at least -60, at most 60 | -32.574 | mV | ss_hot | -32.574 | 21.36 | met, extracted |
| OTA transconductance at balance, inputs at 0.25 V, POTA sunk 2 uA, PSTV held 1.1 V below VDD (schematic 135.1 uS at ss_hot) | at least 120 | 133.87 | uS | ss_hot | 133.87 | 183.55 | met, extracted |

## Status

Every row of the specification and every row of the project's own is met at every corner in the run above, and signoff/graxtal.toml is signed off (SIGNOFF PASS). signoff/core.toml passes DRC in KLayout and Magic, LVS and extraction for the three drawn cells, and its rows at every corner. The four planted faults are caught in the same run: the OTA's inputs exchanged in both the schematic and the layout script (loop_pm), a trim search that keeps bit 3 (logic_bench), the reference's start-up branch disconnected (ref_step and ref_ramp), and the OTA pair's drains exchanged in the layout (LVS of xo_ota). `signoff/pending` lists no open item.

These records were run outside CI and are committed:

| Record | What was run | Result |
|---|---|---|
| `doc/crossings.md` | negres, drive (codes 0 and 127), refstart, top, bank and duty at eight crossings of process, supply, temperature and passives | every row met |
| `doc/mismatch.md` | 50 fixed-seed samples of the drive bench at ss_cold and ff_hot (code 127), and of the duty bench at tt and at the crossing fs_cold (0.3 and 0.6 V) | no miss; the amplitude spans 0.406 to 0.492 V (sigma 15.2 mV at ss_cold, 12.0 mV at ff_hot) and the duty cycle 48.9 to 52.9 % |
| `doc/phase_noise.md` | `make noise` at the four corners, an estimate from .noise at a forced steady operating point (core extracted) | -112.6 to -114.7 dBc/Hz at 1 kHz, -127.9 to -129.4 dBc/Hz at 1 MHz, and 5.1 to 5.6 ps of RMS jitter from 12 kHz to 5 MHz, set by the noise floors of XIN and the clock buffer |

The crossing and mismatch records were run on the netlists of earlier commits, which the later changes to the model, the logic and the crystal's specified load did not touch. The banks, xo_bias and xo_buf are not drawn, and the wires between the blocks are estimated loads, not extracted. A balance of keeper current against switch leakage, from standalone DC sweeps of one bit outside CI (doc/design_notes.rst), puts the crest of an off bank plate at or below VDD at the regulated amplitude, and above it only at amplitudes well beyond (2.3 to 2.8 V at 1 V of amplitude), which only a start-up overshoot of that size could cause. The phase noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. In the CI runs, some operating points at ss_cold converged only through ngspice's transient fallback, which signoff notes because a node may float, and the model's decks refuse a solution in which XIN and XOUT differ at DC. The banks' off plates have no DC path other than leakage, by design.

## Area

The drawn cells' areas come from signoff's CELL.area_um2 in the core run. The rest is an estimate, labelled as such, from the device areas of the schematics (MIM and resistor bodies, MOSFET gates and junctions) with half as much again for spacing and wiring.

| Part | Area (um2) | Source |
|---|---|---|
| xo_amp | 1,057 | drawn cell |
| xo_det | 6,911 | drawn cell |
| xo_ota | 1,255 | drawn cell |
| xo_bank1 | 8,660 | estimate, 5,770 of devices |
| xo_bank2 | 11,360 | estimate, 7,575 of devices |
| xo_bias | 3,630 | estimate, 2,421 of devices |
| xo_buf | 2,120 | estimate, 1,413 of devices |
| whole IP | about 35,000 (0.035 mm2) | estimate |
| xo_trim | 40,514 (14,018 of cells) | die of the stock flow at 30 % utilisation in the CI run; needed only while the part is trimmed |

| Cell | Layout |
|---|---|
| xo_amp | ![xo_amp](doc/layout_xo_amp.png) |
| xo_det | ![xo_det](doc/layout_xo_det.png) |
| xo_ota | ![xo_ota](doc/layout_xo_ota.png) |

## Ports

| Port | Direction | Description |
|---|---|---|
| XIN | analog | crystal input pin and amplifier gate, with 2 pF of pad and board outside |
| XOUT | analog | crystal output pin and amplifier drain, with 2 pF of pad and board outside |
| CLK | output | 25 MHz clock at VDD levels, from sky130_fd_sc_hd__clkbuf_4 |
| TRIM[6:0] | input | load-capacitance code at VDD levels, 0 is the lowest CL and the highest frequency |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Commands

You need ngspice, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the core, runs the whole oscillator with the crystal at the typical corner, prints its frequency, amplitude, supply current and duty cycle, and writes `build/top_tt.png` with XIN, XOUT and CLK |
| `make test` | runs the unit tests and `signoff run` on every configuration in `signoff/` side by side, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws xo_amp, xo_det and xo_ota into `build/gds/` |
| `make extracted` | extracts the drawn cells with `signoff extract` and merges their parallel fingers into `build/merged/`, which the whole-circuit benches simulate |
| `make mismatch` | runs 50 fixed-seed mismatch samples of the drive bench at ss_cold and ff_hot and of the duty bench at tt and at the crossing fs_cold, and writes `doc/mismatch.md` |
| `make crossings` | runs the negres, drive, duty, refstart, bank and top benches at the crossings of the corners from `signoff/crossings/crossings.toml`, which CI does not run, and writes `doc/crossings.md` |
| `make logic` | builds the Verilator bench of the trim search into `build/logic/` |
| `make tables` | runs the bank bench at every corner and writes the logic bench's frequency tables `tests/cases/trim_table_*.csv` |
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
