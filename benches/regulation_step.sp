wakeclk amplitude loop: envelope after a step of IREF in steady state

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* The step adds iref_step to IREF at 150 ns, once the loop has walked back from
* its hold at the start: 5 uA, a tenth of IREF, unless a row sets another. The
* step is an ideal source into the IREF pin, because the bench's IREF source is
* the user's and should not change its output resistance. vstep marks the time.
.param iref_step = 5u
istep vdd iref pwl(0 0 150n 0 150.2n {iref_step})
vstep step 0 pwl(0 0 150n 0 150.2n {vdd})

ven en_ramp 0 pwl(0 0 0.1n 0 0.2n {vdd})
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk

* trim code, 32 unless a row sets another
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* A 20 ps ceiling, 50 points a cycle: the envelope's response is a difference
* of levels within one run, and the bench's CPU time halves against 10 ps.
.control
set wr_singlescale
set wr_vecnames
save v(step) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.xmacro.nreg) v(xdut.xmacro.xregulator.integrator) v(xdut.xmacro.hold) v(xdut.xmacro.target)
tran 20p 300n 0 20p
let step = v(step)
let tank = v(xdut.xmacro.dp) - v(xdut.xmacro.dn)
let nreg = v(xdut.xmacro.nreg)
let integrator = v(xdut.xmacro.xregulator.integrator)
let hold = v(xdut.xmacro.hold)
let target = v(xdut.xmacro.target)
wrdata regulation_step.dat step tank nreg integrator hold target
rusage time
quit
.endc
.end
