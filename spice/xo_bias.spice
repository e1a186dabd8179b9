* Beta-multiplier bias reference
.subckt xo_bias PLIM PDET POTA NBIAS VDD VSS

* beta multiplier
XM1 ptat_n ptat_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 19, 0.27 uA
XM2 ptat_p ptat_n ptat_source VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight units of XM1, gm/ID 23
XR1 ptat_source VSS VSS sky130_fd_pr__res_high_po W=0.35 L=284 $ 78 mV at 0.27 uA
XM3 ptat_p ptat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 14, 0.27 uA
XM4 ptat_n ptat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM3

* start-up
* The pull-up stays on and draws 0.16 to 0.42 uA once the core runs. XM12 then
* sinks up to four times the core current, which holds XM13 off at every corner.
XM10 start_stack VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest bin, weak pull-up
XM11 start_gate VSS start_stack VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked with XM10
XM12 start_gate ptat_n VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units of XM1
XM13 ptat_p start_gate VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start device

* ctat current, V_GS of XM6 over XR2
XM5 ctat_drain ptat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM3
XM6 ctat_drain ctat_sense VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=4 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 24, 0.27 uA, for a steep V_GS slope
XR2 ctat_sense VSS VSS sky130_fd_pr__res_high_po W=0.35 L=2310 $ 0.48 V at 0.21 uA
XM7 ctat_p ctat_drain VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 9.5, 0.21 uA
XM8 ctat_p ctat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 15, 0.21 uA
XM9 ctat_sense ctat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM8

* Compensate the ctat loop across XM6. Its two nodes are both high-impedance and
* oscillate without C1. XR3 moves the zero of C1 into the left half-plane.
XR3 ctat_sense ctat_zero VSS sky130_fd_pr__res_high_po W=0.35 L=300 $ twice 1/gm of XM6
XC1 ctat_zero ctat_drain sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 $ 0.8 pF, 72 to 82 degrees of phase margin

* set-point sum
* With 3.5 ctat units against one ptat unit, I_d times a res_high_po resistance
* falls by 4 to 6 % from -40 to 85 C, which offsets the detector's rising offset.
* The sum is sourced into a diode inside xo_det, so that the copy that sets the
* amplitude sits beside its reference.
XM14 NBIAS ptat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM3
XM15 NBIAS ctat_p VDD VDD sky130_fd_pr__pfet_01v8 W=10.5 L=4 nf=7 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 3.5 units of XM8

* output sinks
* Feed the sinks from a second copy of the sum with long devices. Each sink pulls its
* current out of a diode inside the block that it biases.
XM17 mirror_n ptat_p VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=4 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM14
XM18 mirror_n ctat_p VDD VDD sky130_fd_pr__pfet_01v8 W=10.5 L=4 nf=7 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ copy of XM15
XM19 mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20, 1 uA
XM20 PDET mirror_n VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XM19, detector replica
XM21 POTA mirror_n VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two units of XM19, OTA tail and bleed
XM22 PLIM mirror_n VSS VSS sky130_fd_pr__nfet_01v8 W=96 L=4 nf=12 ad=27.84 as=27.84 pd=192.7 ps=192.7 $ twelve units of XM19, limiter
.ends
