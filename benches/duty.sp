* xo_buf duty cycle

.include ../spice/xo_buf.spice

.param amp=0.45
.param xin_level=0.45
.param freq=25.016e6

* supply ramp
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10

* crystal input with its pin and a 14 pF stand-in for the C1 bank
* The bank itself is left out because its plate bias node has no DC path while VDD is
* still at 0 V, so the ramped operating point is singular at the ss corners.
vxtal xtal 0 sin({xin_level} {amp} {freq})
rxtal xtal xin 50
cpin xin 0 2p
xbank1 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank2 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank3 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank4 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank5 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank6 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank7 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xbank8 xin 0 sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5

xbuffer xin clk vdd 0 xo_buf
cclk clk 0 100f

* Tighten reltol, because at the default the clock edges land up to 0.3 ns late with
* 0.8 ns steps, which moves the duty cycle by 0.7 %.
.options reltol=1e-4

.tran 0.8n 20u 19u 0.8n
.control
save v(clk)
run
wrdata duty.txt v(clk)
.endc

.end
