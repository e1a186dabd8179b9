* top: whole oscillator with the crystal, preset near its amplitude
.include xtal.spice
.include ../spice/graxtal.spice
.param code=127 apreset=0.55 tstop=90u
* The select follows the end of the range that the code names, so code 0 is the lowest CL
* (SEL = 0) and code 127 the highest (SEL = 3), unless a row sets sel
.param sel={code < 64 ? 0 : 3}
* XIN's capacitance, 1.8 times CL, sets the motional current that gives apreset at XIN
.param c1est={8.5p + code*45f + sel*4.31p} ipreset={apreset*6.2832*25.016e6*c1est}
.param tsave={tstop-24u}

* supply and trim
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={sel}

* IP, crystal, board and clock load
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 graxtal
xcrystal xin xout xtal imotion={ipreset}
xpads xin xout 0 board
cclk clk 0 100f

* 100 points a period keep the crystal's simulated frequency within about 330 ppm. SEL = 0 runs
* at 80 points a period, because no row takes its frequency.
.param tstep={sel == 0 ? 0.5n : 0.4n}

* Find the operating point by source stepping. Gmin stepping once landed on a solution with
* XIN near -1.3 kV at ss_cold, where the resistors' voltage coefficient had cut them off.
.options method=trap gminsteps=0
.tran {tstep} {tstop} {tsave} {tstep}
.control
save v(xin) v(xout) v(clk) i(vsup)
run
wrdata top.txt v(xin) v(xout) v(clk) i(vsup)
.endc
.end
