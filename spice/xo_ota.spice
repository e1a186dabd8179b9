* xo_ota amplitude error amplifier
.subckt xo_ota VDET VREP PSTV POTA VDD VSS

* bias diode, two units fed 2 uA by xo_bias
xdiode POTA POTA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; gm/ID 15

* tail, ten units
xtail tail POTA VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; 10 uA

* input pair, gm/ID 16 at 5 uA, wide to leave the tail headroom at ss_cold
xinref left VREP tail VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xindet right VDET tail VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* diode loads, gm/ID 12 at 5 uA
xloadref left left VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloaddet right right VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output, four times the VDET side less the bleed, 4 uA at balance
xmirror PSTV right VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xbleed PSTV POTA VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 16 uA

* supply-referred decoupling of the starving gate
xdecouple VDD PSTV sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF
.ends xo_ota
