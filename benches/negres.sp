* negres: small-signal negative resistance at the pins
.include xtal.spice
.include ../spice/graxtal.spice
.param code=127
* The select follows the end of the range that the code names, so code 0 is the lowest CL
* (SEL = 0) and code 127 the highest (SEL = 3), unless a row sets sel
.param sel={code < 64 ? 0 : 3}

* supply and trim
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={sel}

* IP with the crystal removed, board and clock load
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 graxtal
xpads xin xout 0 board
cclk clk 0 100f

* test current between the pins, through 1 MOhm of its own
iac xout drive dc 0 ac 1
rac xout drive 1meg
vmeter drive xin 0

* Find the operating point by spice3 gmin stepping without a first plain Newton step. Source
* stepping failed inside the AC analysis at ss_cold at some selects and mismatch samples, and
* the fallback left XIN and XOUT 0.7 V apart, which no DC solution can be, because only the
* bias resistor joins them.
.options gminsteps=5 noopiter

.control
op
let dc_gap_v = abs(v(xin) - v(xout))
print dc_gap_v
ac lin 1 25.016e6 25.016e6
let z = (v(xin) - v(xout))/i(vmeter)
let rneg_ohm = -real(z)
let cl_pf = -1e12/(2*pi*25.016e6*imag(z))
let esr_ohm = 40*(1 + 2/cl_pf)^2
let ratio = rneg_ohm/esr_ohm
print rneg_ohm cl_pf esr_ohm ratio
.endc
.end
