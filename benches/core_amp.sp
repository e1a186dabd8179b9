* core_amp: transconductance of the drawn amplifier at its start current
.include ../spice/xo_amp.spice

* supply and bias
* The reference's PLIM branch is an ideal 12 uA sink, and the OTA at full
* imbalance an ideal 24 uA sink on PSTV (four times its 10 uA tail less the 16 uA bleed).
vsup vdd 0 {vdd}
iplim plim 0 12u
ipstv pstv 0 24u

* amplifier, self-biased through its own resistor
xdut xin xout pstv plim vdd 0 xo_amp

* XOUT held at AC ground through an ammeter, XIN driven through a large capacitor
vmeter xout hold 0
chold hold 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive xin 1

.control
op
let tail_ua = (-i(vsup) - 36e-6)*1e6
let xin_v = v(xin)
print tail_ua xin_v
ac lin 1 100k 100k
let gm_ms = -real(i(vmeter))*1e3
print gm_ms
.endc
.end
