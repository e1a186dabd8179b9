* bank: load capacitance and crystal pulling at every trim code and load select
.include xtal.spice
.include ../spice/graxtal.spice
.param code=0
* The sweep below sets every code and select, so these only give the operating point that
* the circuit is parsed at
.param sel={code < 64 ? 0 : 3}

* supply and trim
vsup vdd 0 {vdd}
xtrim t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 trim_drive code={code} sel={sel}

* IP with the crystal removed, board and clock load
xdut xin xout clk t0 t1 t2 t3 t4 t5 t6 s0 s1 vdd 0 graxtal
xpads xin xout 0 board
cclk clk 0 100f

* test current between the pins, through 1 MOhm of its own
iac xout drive dc 0 ac 1
rac xout drive 1meg
vmeter drive xin 0

* Find the operating point by spice3 gmin stepping. Dynamic gmin stepping once landed on a
* solution with XIN near -1.3 kV at ss_cold, where the resistors' voltage coefficient had cut
* them off, and source stepping left the off plates, which rest on currents near a picoampere
* at -40 C, at levels that changed from code to code. The plain Newton iteration before it
* failed at every point and took half the run, so it is skipped.
.options gminsteps=5 noopiter

* Each code and select is set by altering the gains of the trim and select drivers, so the
* circuit is parsed once and keeps one mismatch draw. Re-parsing it for every code with
* alterparam and reset took two thirds of the run.
.control

* table of select, code, CL in pF and pulling in ppm of the series frequency
set wr_singlescale
set wr_vecnames
setplot new
set table = $curplot
let sel = vector(512)
let code = vector(512)
let cl_pf = vector(512)
let pull_ppm = vector(512)
setscale sel

* crystal and test frequency
let hertz = 25.016e6
let motional = 6e-15
let shunt = 2e-12

* sweep every code at every select
let index = 0
while index < 512
  let select = floor(index/128)
  let number = index - 128*select
  let sel[index] = select
  let code[index] = number
  let level = floor(select/1) - 2*floor(select/2)
  alter @e.xtrim.xsel0.edrive[gain] = $&level
  let level = floor(select/2) - 2*floor(select/4)
  alter @e.xtrim.xsel1.edrive[gain] = $&level
  let level = floor(number/1) - 2*floor(number/2)
  alter @e.xtrim.xbit0.edrive[gain] = $&level
  let level = floor(number/2) - 2*floor(number/4)
  alter @e.xtrim.xbit1.edrive[gain] = $&level
  let level = floor(number/4) - 2*floor(number/8)
  alter @e.xtrim.xbit2.edrive[gain] = $&level
  let level = floor(number/8) - 2*floor(number/16)
  alter @e.xtrim.xbit3.edrive[gain] = $&level
  let level = floor(number/16) - 2*floor(number/32)
  alter @e.xtrim.xbit4.edrive[gain] = $&level
  let level = floor(number/32) - 2*floor(number/64)
  alter @e.xtrim.xbit5.edrive[gain] = $&level
  let level = floor(number/64) - 2*floor(number/128)
  alter @e.xtrim.xbit6.edrive[gain] = $&level
  ac lin 1 25.016e6 25.016e6
  set sweep = $curplot
  let reactance = imag((v(xin) - v(xout))/i(vmeter))
  setplot $table
  let cl_pf[index] = -1e12/(2*pi*hertz*{$sweep}.reactance)
  let pull_ppm[index] = 1e6*motional/(2*(shunt + 1e-12*cl_pf[index]))
  destroy $sweep
  let index = index + 1
end

wrdata bank.txt code cl_pf pull_ppm
.endc
.end
