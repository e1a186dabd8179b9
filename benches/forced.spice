* graxtal with the amplitude loop opened at the OTA's input

* The OTA's VDET input is brought out as VFORCE, and the detector's output VDET drives the
* input of a second xo_ota, so that both sides of the cut see the load that they have in the IP.
* POTA2 and PSTV2 of that second OTA are fed by the bench.
.subckt graxtal_forced XIN XOUT CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS VSSAMP
+ VFORCE VDET VREP POTA2 PSTV2
xbias PLIM PDET POTA NBIAS VDD VSS xo_bias
xamp XIN XOUT PSTV PLIM VDD VSSAMP xo_amp
xboost XIN XOUT PSTV PLIM SEL0 SEL1 VDD VSSAMP xo_boost
xdet XIN VDET VREP PDET NBIAS VDD VSS xo_det
xota VFORCE VREP PSTV POTA VDD VSS xo_ota
xload VDET VREP PSTV2 POTA2 VDD VSS xo_ota
xbank1 XIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS xo_bank1
xbank2 XOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS xo_bank2
xbuf XIN CLK VDD VSS xo_buf

* estimated routing between the blocks, as in graxtal_core
cwxin XIN VSS 190f
cwxout XOUT VSS 190f
cwpstv PSTV VSS 40f
cwplim PLIM VSS 50f
cwpdet PDET VSS 20f
cwpota POTA VSS 20f
cwnbias NBIAS VSS 20f
cwvdet VDET VSS 10f
cwvrep VREP VSS 10f
cwforce VFORCE VSS 10f
.ends graxtal_forced
