* xo_boost select-switched amplifier fingers
.subckt xo_boost XIN XOUT PSTV PLIM SEL0 SEL1 VDD VSS

* Each select bit adds a copy of xo_amp's stage: gain fingers, limiter fingers and starving
* fingers at xo_amp's ratios, so the added copy runs at the same current density and gm/ID.
* SEL = 1, 2 and 3 give 1.75, 2.75 and 3.5 times xo_amp's stage against 1.5, 2.2 and 3.1 times
* its critical transconductance. The start ratio at ss_hot and code 127 is 3.45, 3.9, 4.3 and 4.06
* at SEL = 0 to 3 (negres bench), and the limiter's 12 uA reference is the same at every select.

* select inverters
xinv0p sel0b SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives switch gates only
xinv0n sel0b SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p sel1b SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1n sel1b SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select bit 0, three quarters of xo_amp
xgain0 XOUT XIN source0 VSS sky130_fd_pr__nfet_01v8 w=18 l=1 nf=3 ad=2.61 as=3.48 pd=18.87 ps=25.16 ; xo_amp's 6 um fingers
xswitch0 source0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=43.0 ps=51.6 ; about 20 Ohm at ss_hot, 3 % of gm
xlimpass0p limit0 sel0b PLIM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate nodes carry no DC
xlimpass0n limit0 SEL0 PLIM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimoff0 limit0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit0 stack0 limit0 VDD VDD sky130_fd_pr__pfet_01v8 w=171 l=0.5 nf=38 ad=24.8 as=25.8 pd=181 ps=188.9 ; 38 of xo_amp's limiter fingers
xstvpass0p starve0 sel0b PSTV VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstvpass0n starve0 SEL0 PSTV VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstvoff0 starve0 SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstarve0 XOUT starve0 stack0 VDD sky130_fd_pr__pfet_01v8 w=152 l=0.5 nf=38 ad=22.0 as=22.6 pd=163 ps=166.3 ; 38 of xo_amp's starving fingers

* select bit 1, seven quarters of xo_amp
xgain1 XOUT XIN source1 VSS sky130_fd_pr__nfet_01v8 w=42 l=1 nf=7 ad=6.09 as=6.96 pd=44.03 ps=50.32
xswitch1 source1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=95 l=0.15 nf=19 ad=13.78 as=14.5 pd=102.2 ps=107.9
xlimpass1p limit1 sel1b PLIM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimpass1n limit1 SEL1 PLIM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimoff1 limit1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit1 stack1 limit1 VDD VDD sky130_fd_pr__pfet_01v8 w=396 l=0.5 nf=88 ad=57.4 as=58.4 pd=419 ps=427 ; 88 limiter fingers
xstvpass1p starve1 sel1b PSTV VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstvpass1n starve1 SEL1 PSTV VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstvoff1 starve1 SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstarve1 XOUT starve1 stack1 VDD sky130_fd_pr__pfet_01v8 w=352 l=0.5 nf=88 ad=51.0 as=51.6 pd=377 ps=381 ; 88 starving fingers
.ends xo_boost
