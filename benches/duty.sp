* duty: clock duty cycle of the whole IP under a driven sine
.include xtal.spice
.include ../spice/graxtal.spice
.param code=127 amp=0.3 fdrive=25.016e6
.param zxin=400 tpreset=1.5u tstart=4u tstop=5u
.csparam fdrive={fdrive}
* The select follows the end of the range that the code names, so code 0 is the lowest CL
* (SEL = 0) and code 127 the highest (SEL = 3), unless a row sets sel
.param sel={code < 64 ? 0 : 3}

* settled supply and trim
* The crystal needs milliseconds to build up its swing, so the supply, the reference and the
* loop's start state are long settled before XIN reaches 0.1 V.
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={sel}

* IP, board and clock load
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 graxtal
xpads xin xout 0 board
cclk clk 0 100f

* sine current in place of the crystal's motional arm
* Its peak is amp over XIN's impedance, which the AC analysis below finds at this code and
* corner, so the swing does not rest on an estimate of the bank.
venv env 0 pwl(0 0 0.5u 1)
bdrive xout drive i = amp/zxin*v(env)*sin(6.283185307*fdrive*time)
rdrive xout drive 1meg
vmeter drive xin 0
iprobe xout xin dc 0 ac 1

* preset of XIN's mean
* Once the drive is on, the loop moves the amplifier's current within a microsecond, but XIN's
* mean then follows through the 1 MOhm bias resistor and C1 with a time constant near 17 us.
* A 20 kOhm across the pins for the first 1.5 us brings the mean to the level that the circuit
* sets, and lets go 2.3 us before the window, by which the buffer's coupling has settled to
* within 2 mV at ss_cold.
vpreset hold 0 pwl(0 0 10n 1 {tpreset} 1 {tpreset+0.2u} 0)
bpreset xin xout i = v(hold)*(v(xin) - v(xout))/20k

* Tighten reltol, because at the default the clock edges land late and the duty cycle reads
* 0.12 % low at tt against 0.1 ns steps and reltol=1e-5. At 3e-4 it reads 0.03 % low.
* Find the operating point by source stepping. Gmin stepping once landed on a solution with
* XIN near -1.3 kV at ss_cold, where the resistors' voltage coefficient had cut them off.
.options method=trap gminsteps=0 reltol=3e-4
.tran 0.8n {tstop} {tstart} 0.8n
.control
save v(xin) v(clk)

* find XIN's impedance at the drive frequency
ac lin 1 $&fdrive $&fdrive
let zxin_ohm = mag(v(xin))
print zxin_ohm
alterparam zxin=$&zxin_ohm
reset

* run and report the swing
run
meas tran xin_top max v(xin)
meas tran xin_bottom min v(xin)
meas tran xin_mean_v avg v(xin)
let xin_amp_v = (xin_top - xin_bottom)/2
print xin_amp_v xin_mean_v
wrdata duty.txt v(clk)
.endc
.end
