* core_boost: transconductance of the drawn select fingers at SEL = 3
.include ../spice/xo_boost.spice

* supply, selects and bias
* xo_amp holds the PLIM diode and the PSTV replica stack in the IP, so the bench draws them
* from the kit at xo_amp's sizes. PLIM is fed 12 uA, and PSTV sunk 24 uA as by the OTA at
* full imbalance.
vsup vdd 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
xlimdiode plim plim vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xreplica top plim vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xdiode pstv pstv top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
iplim plim 0 12u
ipstv pstv 0 24u

* select fingers, self-biased through a resistor in place of xo_amp's
xdut xin xout pstv plim sel0 sel1 vdd 0 xo_boost
rbias xout xin 1meg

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
