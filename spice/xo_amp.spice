* xo_amp current-starved Pierce stage
.subckt xo_amp XIN XOUT PSTV PLIM VDD VSS

* gain device, long and narrow enough that XOUT's valley stays above 50 mV at code 0
* gm about 2 mS at its start current (494 uA at ss_hot), start ratio 3.45 at ss_hot at SEL = 0, code 127
xgain XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* limiter diode, fed 12 uA by xo_bias, gm/ID 9
xlimdiode PLIM PLIM VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* limiter, 50 diode fingers, 600 uA, in triode while the loop regulates
xlimit stack PLIM VDD VDD sky130_fd_pr__pfet_01v8 w=225 l=0.5 nf=50 ad=32.62 as=33.93 pd=239.5 ps=249.1

* starving diode behind one limiter finger, so that its 50 times copy sees the same drop
xreplica top PLIM VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=1.3 as=1.3 pd=9.58 ps=9.58
xdiode PSTV PSTV top VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving device, 50 times xdiode
xstarve XOUT PSTV stack VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=50 ad=29 as=29.58 pd=214.5 ps=218.8

* gate bias from the drain, about 1 MOhm in six segments as drawn
xbias1 XOUT bias1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.5
xbias2 bias1 bias2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.5
xbias3 bias2 bias3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.5
xbias4 bias3 bias4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.5
xbias5 bias4 bias5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.5
xbias6 bias5 XIN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=24.5
.ends xo_amp
