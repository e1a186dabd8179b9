# graxtal

graxtal is a 25 MHz amplitude-regulated Pierce crystal oscillator for SKY130, meant as the reference clock of an Ethernet or optical-link PHY. It runs from 1.62 to 1.98 V over -40 to 85 C. A peak detector on XIN sets the current of a class-A NMOS Pierce stage, so that the amplifier's negative resistance falls to the crystal's ESR at about 0.43 V peak instead of driving the crystal rail to rail. Two switched MIM banks set the load capacitance from a 7-bit code, and a squaring buffer turns XIN into a VDD-level clock.

```
  XIN o---+-----------+-----------+--------[ xo_amp ]--------+---o XOUT
          |           |           |        gate    drain     |
     [ xo_bank1 ]  [ xo_buf ]  [ xo_det ]    ^ PSTV      [ xo_bank2 ]
      C1, TRIM        |           |          |            C2, TRIM
                      v           +--[ xo_ota ]
                     CLK         VDET, VREP

  [ xo_bias ] --> currents into local diodes: PLIM (xo_amp), PDET and NBIAS (xo_det), POTA (xo_ota)
```

The detector is AC coupled: XIN reaches an NMOS peak follower through 0.5 pF, whose gate is biased from a matched replica diode. The follower charges a hold capacitor at the crests, a set-point resistor drops I_d R_set below it, and the OTA compares that node (VDET) with the replica's source (VREP). With no signal VDET lies well below VREP, so the OTA asks for full current and the oscillator starts. As the amplitude grows, the OTA's current output, copied 50 times into the amplifier's starving PMOS, lowers the tail current until the loss and the negative resistance balance. A limiter in series with the starving device caps the start current near 600 uA. The set-point current I_d is a sum of PTAT and CTAT currents from xo_bias, so that the amplitude stays flat over temperature. xo_bias passes currents, not gate voltages, so that every mirror that sets the amplitude has its reference diode beside it.

Each load bank is a fixed MIM and seven binary bits of one repeated 42.7 fF (C1) or 53.5 fF (C2) MIM unit, with a switch and off-state keepers that scale with the bit. The clock buffer takes XIN through 0.6 pF, so it compares only XIN's swing with its own reference and does not depend on the DC level that the amplifier sets.

## Results

The table below is the specification table of the sign-off run named in its caption. All figures come from schematics with estimated wire loads (no block is drawn yet). Rows that are not met or not yet built are listed in `signoff/pending` with their reasons.

Figures of `signoff run signoff/graxtal.toml -j 8` on commit 73bb796 (2026-12-25, SIGNOFF OPEN in 12.7 minutes on 8 cores). They come from the schematics with estimated wire loads, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with fixed-seed mismatch where a row asks for samples. The simulated clock frequency lies about 330 ppm below the crystal's, because trapezoidal integration at 0.4 ns steps lowers an LC resonance by that much. Rows marked not measured belong to the model, the trim logic and its flow, which are not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal negative resistance over ESR at the highest-CL code, loop at its start state (transistors) | at least 3 | 3.5596 |  | ss_hot | 3.5596 | 5.6031 | met on the schematic |
| steady XIN amplitude where the large-signal negative resistance, regulation settled, equals the ESR (transistors) | at least 0.3, at most 0.6 | 0.4198 | V | ss_cold code=127 | 0.4198 | 0.46337 | met on the schematic |
| steady XIN amplitude over fixed-seed mismatch samples (transistors) | at least 0.3, at most 0.6 | 0.37174 | V | ss_cold code=127 sample 5 | 0.37174 | 0.49131 | met on the schematic |
| amplifier current at the steady amplitude over its current with no signal, so the loop still has authority (transistors) | at most 0.85 | 0.31385 |  | ss_hot code=127 | 0.084647 | 0.31385 | met on the schematic |
| XIN amplitude at the end of the preset whole-circuit transient (transistors) | at least 0.3, at most 0.6 | 0.41281 | V | ss_cold | 0.41281 | 0.43477 | met on the schematic |
| spread (largest less smallest) of the cycle-by-cycle XIN amplitude over the last 20 us of the preset transient, over its mean (transistors) | at most 1 | 0.17895 | % | ss_hot | 0.0088837 | 0.17895 | met on the schematic |
| clock frequency of the whole circuit at the typical corner (transistors) | at least 25, at most 25.03 | 25.008 | MHz | tt | 25.008 | 25.008 | met on the schematic |
| clock frequency of the whole circuit (transistors) | at least 25, at most 25.03 | 25.007 | MHz | ss_cold | 25.007 | 25.009 | met on the schematic |
| steady supply current at the highest-CL code (transistors) | at most 500 | 221.27 | uA | tt | 221.27 | 221.27 | met on the schematic |
| clock duty cycle at the smallest and largest XIN amplitude (transistors) | at least 45, at most 55 | 51.532 | % | ss_cold amp=0.6 | 50.242 | 51.532 | met on the schematic |
| clock duty cycle over fixed-seed mismatch samples (transistors) | at least 45, at most 55 | 53.01 | % | tt amp=0.3 sample 9 | 49.676 | 53.01 | met on the schematic |
| clock duty cycle of the whole circuit (transistors) | at least 45, at most 55 | 52.252 | % | ss_cold | 49.737 | 52.252 | met on the schematic |
| amplitude loop phase margin (model, detector and OTA from transistor benches) | at least 50 |  | deg |  |  |  | not measured |
| reference current after a supply ramp over its forced-start value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| reference current after a supply step over its forced-start value (transistors) | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met on the schematic |
| frequency pulled below the mid-code frequency at the highest-CL code (model) | at least 50 |  | ppm |  |  |  | not measured |
| frequency pulled above the mid-code frequency at the lowest-CL code (model) | at least 50 |  | ppm |  |  |  | not measured |
| largest frequency step between adjacent codes (model) | at most 2 |  | ppm |  |  |  | not measured |
| adjacent codes whose frequency step has the wrong sign (model) | at most 0 |  |  |  |  |  | not measured |
| worst frequency error after the trim search, crystals up to 20 ppm off nominal (model with the logic) | at most 2 |  | ppm |  |  |  | not measured |
| steady amplitude of the model against the transistors at the same corner | at least -10, at most 10 |  | % |  |  |  | not measured |
| start-up from 1 uV to 90 % of the steady amplitude (model) | at most 2 |  | ms |  |  |  | not measured (stretch) |
| failed checks of the self-checking trim-search bench around the model (Verilator) | at most 0 |  |  |  |  |  | not measured |
| checks made by the trim-search bench (Verilator) | at least 20 |  |  |  |  |  | not measured |
| outputs unknown after reset (Icarus) | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the trim-search logic after the stock flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| small-signal negative resistance over ESR at the highest-CL code over fixed-seed mismatch samples (transistors) | at least 3 | 5.0942 |  | ss_cold sample 3 | 5.0942 | 5.2922 | met on the schematic |
| spread of the cycle-by-cycle XIN amplitude over the last 20 us at the lowest-CL code, where the loop is fastest (transistors) | at most 1 | 0.019897 | % | tt code=0 | 0.00089899 | 0.019897 | met on the schematic |

![XIN, XOUT and CLK at tt](doc/top_tt.png)

The plot shows the last 200 ns of the top bench at tt in the same run (schematic).

## Status

Every transistor row of the specification is met on the schematic at every corner, with the amplitude's, the start margin's and the duty cycle's mismatch samples. Nothing is drawn or extracted yet, so no figure above comes from a layout. The Python model, the trim search logic with its OpenROAD flow, the drawn core and the datasheet are not built, so their rows are not measured, and they and three of the planted faults are listed in `signoff/pending`. The planted fault that disconnects the reference's start-up branch is run and caught by ref_step and ref_ramp.

The following were run outside the sign-off configuration once, and are not part of CI: xo_bias's bench at 1.62 and 1.98 V at every corner and at -40 and 85 C at the other process corners, and xo_buf's duty bench at the same crossings and with XIN's mean at 0.35 and 0.55 V. Both held their rows. The other blocks have not yet been run at the crossings.

The duty bench loads XIN with 14 pF of MIM in place of the C1 bank, because the bank's plate-bias node has no DC path while the supply ramps from 0 V. The drive bench reads the tail current by the starving device's schematic name, which has to change once xo_amp is drawn. A top bench run takes about 4.5 CPU-minutes.

## Ports

| Port | Direction | Description |
|---|---|---|
| XIN | analog | crystal input pin and amplifier gate, with 2 pF of pad and board outside |
| XOUT | analog | crystal output pin and amplifier drain, with 2 pF of pad and board outside |
| CLK | output | 25 MHz clock at VDD levels, from sky130_fd_sc_hd__clkbuf_4 |
| TRIM[6:0] | input | load-capacitance code at VDD levels, 0 is the lowest CL and the highest frequency |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Commands

You need ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws and extracts the core, runs the whole oscillator with the crystal at the typical corner, prints its frequency, amplitude, supply current and duty cycle, and writes `build/top_tt.png` with XIN, XOUT and CLK |
| `make test` | runs the unit tests and `signoff run` on every configuration in `signoff/` side by side, prints `signoff/pending`, and fails on SIGNOFF FAIL or ERROR |
| `make layout` | draws xo_amp, xo_det and xo_ota into `build/gds/` |
| `make extracted` | extracts the drawn cells with `signoff extract` and merges their parallel fingers into `build/merged/`, which the whole-circuit benches simulate |
| `make mismatch` | runs 50 fixed-seed mismatch samples of the drive bench at ss_cold and ff_hot and of the duty bench at tt and at the crossing fs_cold, and writes `doc/mismatch.md` |
| `make crossings` | runs the negres, drive, duty, refstart, bank and top benches at the crossings of the corners from `signoff/crossings/crossings.toml`, which CI does not run, and writes `doc/crossings.md` |

`.ci/run` installs what the tests use and runs `make test`. The mismatch and crossing records take about an hour each on 8 cores and are not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the banks' generator `banks.py` with the bank netlists that it writes, and the top `graxtal.spice` with its estimated wire loads |
| `benches/` | ngspice testbenches, the crystal and board model, and the waveform and record scripts |
| `layout/` | the gdstk drawing script of the core, the finger merge of the extracted netlists, and the layout plot script |
| `sizing/` | the gm/ID table generator and its tables for nfet_01v8 and pfet_01v8 |
| `signoff/` | the sign-off configurations, the locked limits and corners, the crossings configuration, and the pending list |
| `doc/` | the design review table, the design notes, the mismatch and crossing records, and the plots |
| `tests/` | unit tests of the measurements and scripts, and the planted faults |
