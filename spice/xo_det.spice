* xo_det AC-coupled peak detector
.subckt xo_det XIN VDET VREP PBIAS NBIAS VDD VSS

* coupling, high-pass corner near 3 MHz
xcouple XIN gate sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 0.5 pF
xbias gate bias VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14.7 ; 100 kOhm

* peak follower onto the hold capacitor
xfollow VDD gate hold VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gm/ID 20, 1 uA
xhold hold VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4 pF, 10 mV of ripple at 1 uA

* set-point drop and sink
xset hold VDET VSS sky130_fd_pr__res_high_po w=0.35 l=264 ; 245 kOhm, sets A near 0.45 V
xsink VDET NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of NBIAS, 1 uA

* replica diode, equal to the follower, gives the gate bias and VREP
xsource bias PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of PBIAS, 1 uA
xreplica bias bias VREP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlevel VREP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=270 ; 250 kOhm, VREP near 0.25 V

* The bias node returns the carrier through xbias, so it must be an AC ground: R_b plus 1/gm is
* about three times xbias, and without this capacitor the gate swing and the set-point move.
xground bias VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 ; 5 pF
.ends xo_det
