* xo_buf clock squaring buffer

.subckt xo_buf XIN CLK VDD VSS

* local bias and input level
* The pair's gates sit at half the bias node's level (VDD less the diode's V_SG), 0.19 V at
* ss_cold and 0.41 V at ff_hot, so the tail keeps 0.21 V beyond saturation at 1.62 V and -40 C
* (operating point of the whole IP with no signal, schematic buffer).
xmbias bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.7 uA at ss_cold to 6.9 uA at ff_hot
xrtop bias mean VSS sky130_fd_pr__res_high_po w=0.35 l=65 $ 65 kOhm
xrbottom mean VSS VSS sky130_fd_pr__res_high_po w=0.35 l=65 $ 65 kOhm
xcmean mean VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds the reference gate against the tail's swing

* coupling from XIN
* XIN's mean moves from 0.4 to 1.0 V with the amplifier's current, so the buffer takes only its
* swing. The sense node returns to the reference gate through a high resistance and no device
* draws DC current from it, so its mean equals the reference exactly, whatever XIN's level.
xcouple XIN sense sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF, passes 0.75 of the swing into the pair's 0.2 pF, 0.15 pF on XIN
xrsense sense mean VSS sky130_fd_pr__res_xhigh_po w=0.35 l=70 $ 0.51 MOhm, 0.41 us, about 0.9 MOhm seen from XIN

* input pair
xmtail tail bias VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 5 times the bias diode, 9 to 28 uA
xmp1 signal sense tail VDD sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 15, 9 uA, 14 um2 for 2 mV of sigma
xmp2 reference mean tail VDD sky130_fd_pr__pfet_01v8 w=48 l=0.3 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 15, 9 uA, 14 um2 for 2 mV of sigma
xmn1 signal signal VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gm/ID 8, 12 uA
xmn2 reference reference VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gm/ID 8, 12 uA

* Keep a small current in both diodes so that the side which the pair turns off does not
* collapse and recover late at the next crossing.
xmkeep1 signal bias VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 8, 2.9 uA
xmkeep2 reference bias VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 8, 2.9 uA

* current comparison
xmn3 compare signal VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gm/ID 8, 12 uA
xmn4 mirror reference VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gm/ID 8, 12 uA
xmp4 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ gm/ID 7.5, 12 uA
xmp3 compare mirror VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ gm/ID 7.5, 12 uA

* restoring inverter
xmn5 restore compare VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip near VDD/2
xmp5 restore compare VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip near VDD/2

* clock driver
xdrive restore VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkbuf_4

.ends xo_buf
