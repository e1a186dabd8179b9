* Reference start-up under supply ramp and step
.include ../spice/xo_bias.spice

* Integrate with Gear. The trapezoidal rule rings on the sensed load current
* after the supply step and reads several percent off.
.option method=gear

* next stage of each output
.subckt refstart_loads PLIM PBIAS NBIAS VDD

* limiter, 50 devices into the amplifier's self-biased gain device
Xlimiter amp_drain PLIM VDD VDD sky130_fd_pr__pfet_01v8 W=225 L=0.5 nf=50 ad=65.25 as=65.25 pd=450.6 ps=450.6
Xamplifier amp_drain amp_drain 0 0 sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* detector source into its replica follower, the sensed unit current
Xsource sense PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsense sense replica_gate 0
Xreplica replica_gate replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica_load replica_source 0 0 sky130_fd_pr__res_high_po W=0.35 L=300

* OTA tail into its input pair, gates at the replica level
Xtail tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpair 0 replica_source tail VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OTA bleed
Xbleed bleed PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbleed_load bleed bleed 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector sink
Xsink detector NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink_load detector detector VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* supply ramp over 10 ms
Vramp ramp_supply 0 pwl(0 0 10m {vdd})
Rramp ramp_supply vdd_ramp 10
Xramp plim_ramp pbias_ramp nbias_ramp vdd_ramp 0 xo_bias
Xload_ramp plim_ramp pbias_ramp nbias_ramp vdd_ramp refstart_loads

* supply step with a 1 us edge
Vstep step_supply 0 pwl(0 0 10u 0 11u {vdd})
Rstep step_supply vdd_step 10
Xstep plim_step pbias_step nbias_step vdd_step 0 xo_bias
Xload_step plim_step pbias_step nbias_step vdd_step refstart_loads

* forced start
Vforced forced_supply 0 pwl(0 0 1u {vdd})
Rforced forced_supply vdd_forced 10
Xforced plim_forced pbias_forced nbias_forced vdd_forced 0 xo_bias
Xload_forced plim_forced pbias_forced nbias_forced vdd_forced refstart_loads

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
