* drive: regulated negative resistance under a driven sine
.include xtal.spice
.include ../spice/graxtal.spice
.param code=127 fdrive=25.016e6 rest=6u level=16u
.param c1est={8.7p + code*53f}

* supply and trim
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 vdd 0 trim_drive code={code}

* IP, board and clock load
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 vdd 0 graxtal
xpads xin xout 0 board
cclk clk 0 100f

* sine current in place of the crystal, after a rest, stepped through six XIN amplitudes
* The ammeter vmeter sits after the drive's own 1 MOhm, so the measured current is the circuit's own.
.param unit={6.2832*fdrive*c1est}
.param i1={0.30*unit} i2={0.35*unit} i3={0.40*unit} i4={0.45*unit} i5={0.50*unit} i6={0.55*unit}
.param t1={rest} t2={t1+level} t3={t2+level} t4={t3+level} t5={t4+level} t6={t5+level} t7={t6+level}
venv env 0 pwl(0 0 {t1} 0 {t1+0.2u} {i1} {t2} {i1} {t2+0.2u} {i2} {t3} {i2} {t3+0.2u} {i3} {t4} {i3}
+ {t4+0.2u} {i4} {t5} {i4} {t5+0.2u} {i5} {t6} {i5} {t6+0.2u} {i6} {t7} {i6})
bdrive xout drive i = v(env)*sin(6.283185307*fdrive*time)
rdrive xout drive 1meg
vmeter drive xin 0

.options method=trap
.tran 0.8n {t7} 0 0.8n
.control
save v(xin) v(xout) v(env) i(vmeter) @m.xdut.xamp.xstarve.msky130_fd_pr__pfet_01v8[id]
run
let tail = @m.xdut.xamp.xstarve.msky130_fd_pr__pfet_01v8[id]
wrdata drive.txt v(xin) v(xout) i(vmeter) tail v(env)
.endc
.end
