* crystal bench model and board

* 25 MHz AT-cut fundamental
.subckt xtal XIN XOUT imotion=0
rmotion XIN m1 40
lmotion m1 m2 6.75m
cmotion m2 XOUT 6f
cshunt XIN XOUT 2p

* The source carries imotion through the inductor in the operating point and lets go within
* 1 ns, so the transient starts with that motional current at its crest.
ikick m1 m2 pwl(0 {imotion} 1n 0)
.ends xtal

* pad and board capacitance on each pin
.subckt board XIN XOUT VSS
cpadin XIN VSS 2p
cpadout XOUT VSS 2p
.ends board

* static trim code and load select from VDD-level drivers through 1 kOhm
.subckt trim_drive TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 SEL0 SEL1 VDD VSS code=127 sel=3
xbit0 TRIM0 VDD VSS trim_bit bit={floor(code/1)-2*floor(code/2)}
xbit1 TRIM1 VDD VSS trim_bit bit={floor(code/2)-2*floor(code/4)}
xbit2 TRIM2 VDD VSS trim_bit bit={floor(code/4)-2*floor(code/8)}
xbit3 TRIM3 VDD VSS trim_bit bit={floor(code/8)-2*floor(code/16)}
xbit4 TRIM4 VDD VSS trim_bit bit={floor(code/16)-2*floor(code/32)}
xbit5 TRIM5 VDD VSS trim_bit bit={floor(code/32)-2*floor(code/64)}
xbit6 TRIM6 VDD VSS trim_bit bit={floor(code/64)-2*floor(code/128)}
xsel0 SEL0 VDD VSS trim_bit bit={floor(sel/1)-2*floor(sel/2)}
xsel1 SEL1 VDD VSS trim_bit bit={floor(sel/2)-2*floor(sel/4)}
.ends trim_drive

.subckt trim_bit OUT VDD VSS bit=0
edrive level VSS VDD VSS {bit}
rdrive level OUT 1k
.ends trim_bit
