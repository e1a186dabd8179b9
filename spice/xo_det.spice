* xo_det AC-coupled peak detector
.subckt xo_det XIN VDET VREP PDET NBIAS VDD VSS

* coupling, high-pass corner near 3 MHz
xcouple XIN gate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
xbias1 gate gatemid VSS sky130_fd_pr__res_xhigh_po w=0.35 l=7.35 ; 100 kOhm in two segments
xbias2 gatemid bias VSS sky130_fd_pr__res_xhigh_po w=0.35 l=7.35

* peak follower onto the hold capacitor
xfollow VDD gate hold VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 22 at 1 uA, 1.7 mV of sigma
xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4 pF, 10 mV of ripple at 1 uA

* set-point drop and sink
* The sink and its diode are long and moderately inverted, because their current
* mismatch multiplies the whole set-point drop.
xset1 hold set1 VSS sky130_fd_pr__res_high_po w=0.35 l=66 ; 245 kOhm in four segments, sets A near 0.45 V
xset2 set1 set2 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xset3 set2 set3 VSS sky130_fd_pr__res_high_po w=0.35 l=66
xset4 set3 VDET VSS sky130_fd_pr__res_high_po w=0.35 l=66
xsetdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 14 at 1 uA, 0.6 mV of sigma
xsink VDET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xsetdiode

* replica diode, equal to the follower, gives the gate bias and VREP
xsourcediode PDET PDET VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gm/ID 10 at 1 uA from xo_bias
xsource bias PDET VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xsourcediode
xreplica bias bias VREP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlevel1 VREP level1 VSS sky130_fd_pr__res_high_po w=0.35 l=67.5 ; 250 kOhm in four segments, VREP near 0.25 V
xlevel2 level1 level2 VSS sky130_fd_pr__res_high_po w=0.35 l=67.5
xlevel3 level2 level3 VSS sky130_fd_pr__res_high_po w=0.35 l=67.5
xlevel4 level3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=67.5

* The bias node returns the carrier through xbias, so it must be an AC ground: R_b plus 1/gm is
* about three times xbias, and without this capacitor the gate swing and the set-point move.
xground bias VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 ; 5 pF
.ends xo_det
