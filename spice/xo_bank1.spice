* xo_bank1 load capacitor bank on XIN
.subckt xo_bank1 PIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VDD VSS

* fixed part, with the pins and blocks for a CL near 5 pF at code 0 (4.7 pF at tt)
xcfix PIN VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 ; 6.0 pF

* binary bits, 53 fF LSB
xc0 PIN plate0 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 ; 53 fF
xc1 PIN plate1 sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13 ; 106 fF
xc2 PIN plate2 sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15 ; 212 fF
xc3 PIN plate3 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41 ; 424 fF
xc4 PIN plate4 sky130_fd_pr__cap_mim_m3_1 w=20.44 l=20.44 ; 848 fF
xc5 PIN plate5 sky130_fd_pr__cap_mim_m3_1 w=28.97 l=28.97 ; 1.70 pF
xc6 PIN plate6 sky130_fd_pr__cap_mim_m3_1 w=41.03 l=41.03 ; 3.39 pF

* switches, width in step with the bit
xs0 plate0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 plate1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 plate2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3 plate3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs4 plate4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs5 plate5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs6 plate6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.6 as=18.6 pd=129 ps=129

* plate bias near mid-supply for off bits
* The keepers run in weak inversion, so an off plate rides with its crest clamped near mid and its
* valley at mid less twice the amplitude, which keeps every switch junction reverse-biased.
xmidtop VDD VDD mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; divider, tens of nA
xmidbot mid mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk0 plate0 TRIM0 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper, off with the bit
xk1 plate1 TRIM1 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 plate2 TRIM2 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk3 plate3 TRIM3 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk4 plate4 TRIM4 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk5 plate5 TRIM5 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk6 plate6 TRIM6 mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends xo_bank1
