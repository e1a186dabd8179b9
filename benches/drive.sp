* drive: regulated negative resistance under a driven sine
.include xtal.spice
.include ../spice/graxtal.spice
.param code=127 fdrive=25.016e6 rest=2u level=8u tpreset=3.5u
.param zxin=750
.csparam tstop={rest+8*level}
* The select follows the end of the range that the code names, so code 0 is the lowest CL
* (SEL = 0) and code 127 the highest (SEL = 3), unless a row sets sel
.param sel={code < 64 ? 0 : 3}

* supply and trim
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={sel}

* IP with an ammeter in the gain device's ground, board and clock load
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 vssamp graxtal_core
vtail vssamp 0 0
xpads xin xout 0 board
cclk clk 0 100f

* sine current in place of the crystal, after a rest, stepped through eight XIN amplitudes
* The levels crowd where the loop regulates, because the amplifier's current falls from
* full to zero within about 100 mV of XIN amplitude and a coarse step straddles the knee.
* Each level's current is its amplitude over XIN's impedance, measured at the start.
.param a1=0.40 a2=0.42 a3=0.435 a4=0.45 a5=0.46 a6=0.47 a7=0.48 a8=0.50
.param t1={rest} t2={t1+level} t3={t2+level} t4={t3+level} t5={t4+level} t6={t5+level}
+ t7={t6+level} t8={t7+level} t9={t8+level}
venv env 0 pwl(0 0 {t1} 0
+ {t1+0.2u} {a1/zxin} {t2} {a1/zxin} {t2+0.2u} {a2/zxin} {t3} {a2/zxin}
+ {t3+0.2u} {a3/zxin} {t4} {a3/zxin} {t4+0.2u} {a4/zxin} {t5} {a4/zxin}
+ {t5+0.2u} {a5/zxin} {t6} {a5/zxin} {t6+0.2u} {a6/zxin} {t7} {a6/zxin}
+ {t7+0.2u} {a7/zxin} {t8} {a7/zxin} {t8+0.2u} {a8/zxin} {t9} {a8/zxin})
bdrive xout drive i = v(env)*sin(6.283185307*fdrive*time)
iprobe xout drive dc 0 ac 1
rdrive xout drive 1meg
vmeter drive xin 0

* preset of XIN's mean at the start of every level
* Without it, XIN's mean followed each step of the amplifier's current through the bias
* resistor and C1 for well over a level, and the loop's current followed the mean. A 20 kOhm
* across the pins for the first tpreset of each level brings the mean near its level within
* about 3 us. After the preset lets go, the mean creeps up by a few millivolts in the window,
* which measure.py checks. A preset that took the pins' means through low-pass filters, so as
* not to load the carrier, rang at 1.7 MHz at ss_cold, code 0.
vpreset hold 0 pwl(0 0 {t1} 0
+ {t1+10n} 1 {t1+tpreset} 1 {t1+tpreset+0.2u} 0 {t2} 0 {t2+10n} 1 {t2+tpreset} 1 {t2+tpreset+0.2u} 0
+ {t3} 0 {t3+10n} 1 {t3+tpreset} 1 {t3+tpreset+0.2u} 0 {t4} 0 {t4+10n} 1 {t4+tpreset} 1 {t4+tpreset+0.2u} 0
+ {t5} 0 {t5+10n} 1 {t5+tpreset} 1 {t5+tpreset+0.2u} 0 {t6} 0 {t6+10n} 1 {t6+tpreset} 1 {t6+tpreset+0.2u} 0
+ {t7} 0 {t7+10n} 1 {t7+tpreset} 1 {t7+tpreset+0.2u} 0 {t8} 0 {t8+10n} 1 {t8+tpreset} 1 {t8+tpreset+0.2u} 0)
bpreset xin xout i = v(hold)*(v(xin) - v(xout))/20k

* Find the operating point by source stepping. Gmin stepping once landed on a solution with
* XIN near -1.3 kV at ss_cold, where the resistors' voltage coefficient had cut them off.
.options method=trap gminsteps=0
.control
* Measure XIN's impedance to the drive with the loop at its start state
op
ac lin 1 25.016e6 25.016e6
let zmeasured = mag(v(xin)/i(vmeter))
echo "XIN impedance to the drive: $&zmeasured Ohm"
alterparam zxin = $&zmeasured
reset

* Step the drive
save v(xin) v(xout) v(env) i(vmeter) i(vtail)
tran 0.8n $&tstop 0 0.8n
wrdata drive.txt v(xin) v(xout) i(vmeter) i(vtail) v(env)
.endc
.end
