* Reference start-up under supply ramp and step
.include ../spice/xo_bias.spice
.include ../spice/xo_amp.spice
.include ../spice/xo_det.spice
.include ../spice/xo_ota.spice

* Integrate with Gear. The trapezoidal rule rings on the sensed load current
* after the supply step and reads several percent off.
.option method=gear

* next stage of each output
* The detector's replica current, through vsense, is the figure compared between copies.
.subckt refstart_loads PLIM PDET POTA NBIAS VDD
vsense PDET sense 0
xamp xin xout pstv PLIM VDD 0 xo_amp
xdet xin vdet vrep sense NBIAS VDD 0 xo_det
xota vdet vrep pstv POTA VDD 0 xo_ota
cpins xin 0 8p
cpout xout 0 10p
.ends

* supply ramp over 10 ms
Vramp ramp_supply 0 pwl(0 0 10m {vdd})
Rramp ramp_supply vdd_ramp 10
Xramp plim_ramp pdet_ramp pota_ramp nbias_ramp vdd_ramp 0 xo_bias
Xload_ramp plim_ramp pdet_ramp pota_ramp nbias_ramp vdd_ramp refstart_loads

* supply step with a 1 us edge
Vstep step_supply 0 pwl(0 0 10u 0 11u {vdd})
Rstep step_supply vdd_step 10
Xstep plim_step pdet_step pota_step nbias_step vdd_step 0 xo_bias
Xload_step plim_step pdet_step pota_step nbias_step vdd_step refstart_loads

* forced start
Vforced forced_supply 0 pwl(0 0 1u {vdd})
Rforced forced_supply vdd_forced 10
Xforced plim_forced pdet_forced pota_forced nbias_forced vdd_forced 0 xo_bias
Xload_forced plim_forced pdet_forced pota_forced nbias_forced vdd_forced refstart_loads

* Kick the forced copy's core with 1 uA for 2 us, so that it runs whether or not
* its own start-up branch works.
Ikick 0 xforced.ptat_n pwl(0 0 2u 0 2.5u 1u 4u 1u 4.5u 0)

.control
* Start every node discharged
tran 1u 10.1m 0 20u uic

* Compare each copy with the forced one
let ramp_over_forced = i(v.xload_ramp.vsense) / i(v.xload_forced.vsense)
let step_over_forced = i(v.xload_step.vsense) / i(v.xload_forced.vsense)
meas tran ramp_ratio find ramp_over_forced at=10.05m
meas tran step_ratio find step_over_forced at=210u

* Report the forced-start current for the log
let forced = i(v.xload_forced.vsense)
let last = length(forced) - 1
let forced_end = forced[last]
echo "forced-start unit current at the end: $&forced_end A"
.endc
.end
