* core_det: set-point error of the drawn peak detector at a fixed amplitude
.include ../spice/xo_det.spice

* supply and bias
* xo_bias's outputs are ideal sources: 1 uA out of the replica-mirror diode on PDET
* and 1 uA of set-point current into the sink diode on NBIAS.
vsup vdd 0 {vdd}
ipdet pdet 0 1u
inbias vdd nbias 1u

* 0.45 V peak at 25 MHz on a 0.9 V mean, through 1 kOhm
vxin drive 0 dc 0.9 sin(0.9 0.45 25e6)
rxin drive xin 1k

* VDET and VREP loaded by the OTA pair's gates, about 150 fF each
xdut xin vdet vrep pdet nbias vdd 0 xo_det
cvdet vdet 0 150f
cvrep vrep 0 150f

.tran 0.4n 6u 0 0.4n
.control
run
meas tran vdet_v avg v(vdet) from=4u to=6u
meas tran vrep_v avg v(vrep) from=4u to=6u
let error_mv = (vdet_v - vrep_v)*1e3
print error_mv
.endc
.end
