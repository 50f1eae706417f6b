wakeclk power-down current after a burst

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* EN: a 100 ps ramp up at 5 ns and down when the control block sees READY
vrise rise 0 5n
vfall fall 0 1
ben en_ramp 0 v = {vdd} * (max(min((time - v(rise)) / 100p, 1), 0) - max(min((time - v(fall)) / 100p, 1), 0))
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk

* trim code, 32 untrimmed unless a row sets another
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* 1 mV seed, as in the macro bench
.param seed_charge = {2.7p * 0.5m}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {seed_charge / 100p} * (max(min((time - v(rise)) / 100p, 1), 0) - max(min((time - v(rise) - 100p) / 100p, 1), 0))

* The step ceiling is 50 ps, 20 steps a tank period. Under a 1 ns ceiling the
* truncation-error control took steps near 1 ns while the tank was still at
* its seed, and gear damped the seed faster than the tank grew, so READY never
* rose (doc/notes/powerdown-bench-slow-start.md).
.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) i(vdd)
stop when v(ready) > 0.5
tran 50p 3000n 0 50p
let now = time[length(time) - 1]
alter vfall dc = $&now
delete all
let finish = now + 2050n
stop when time > $&finish
resume
let en = v(en)
let idd = -i(vdd)
wrdata powerdown.dat en idd
rusage time
quit
.endc
.end
