* graxtal oscillator top
.subckt graxtal XIN XOUT CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS
xcore XIN XOUT CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS VSS graxtal_core
.ends graxtal

* The gain device's ground is a port of its own here, so that a testbench can read the
* amplifier's current with an ammeter. graxtal ties it to VSS.
.subckt graxtal_core XIN XOUT CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS VSSAMP
xbias PLIM PDET POTA NBIAS VDD VSS xo_bias
xamp XIN XOUT PSTV PLIM VDD VSSAMP xo_amp
xboost XIN XOUT PSTV PLIM SEL0 SEL1 VDD VSSAMP xo_boost
xdet XIN VDET VREP PDET NBIAS VDD VSS xo_det
xota VDET VREP PSTV POTA VDD VSS xo_ota
xbank1 XIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS xo_bank1
xbank2 XOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS xo_bank2
xbuf XIN CLK VDD VSS xo_buf

* estimated routing between the blocks
* The drawn cells bring their own wiring in extraction, and these stand for the wires between cells.
cwxin XIN VSS 190f ; estimate, pin to amplifier, added fingers, banks, detector and buffer
cwxout XOUT VSS 190f ; estimate, pin to amplifier, added fingers and bank
cwpstv PSTV VSS 40f ; estimate, OTA to starving devices
cwplim PLIM VSS 50f ; estimate, reference to limiters
cwpdet PDET VSS 20f ; estimate, reference to detector
cwpota POTA VSS 20f ; estimate, reference to OTA
cwnbias NBIAS VSS 20f ; estimate, reference to detector
cwvdet VDET VSS 10f ; estimate, detector to OTA
cwvrep VREP VSS 10f ; estimate, detector to OTA
.ends graxtal_core
