* core_ota: transconductance of the drawn error amplifier at balance
.include ../spice/xo_ota.spice

* supply, bias and inputs
* xo_bias's OTA sink is an ideal 2 uA source. Both inputs sit at VREP's level, and
* PSTV is held 1.1 V below VDD, where xo_amp's starving diode and replica keep it at 4 uA.
vsup vdd 0 {vdd}
ipota pota 0 2u
vrep vrep 0 0.25
vdet vdet 0 dc 0.25 ac 1
vpstv pstv 0 {vdd - 1.1}

xdut vdet vrep pstv pota vdd 0 xo_ota

* Output current is positive out of the OTA into PSTV, so a higher VDET gives a positive gm.
.control
op
let iout_ua = i(vpstv)*1e6
print iout_ua
ac lin 1 10k 10k
let gm_us = real(i(vpstv))*1e6
print gm_us
.endc
.end
