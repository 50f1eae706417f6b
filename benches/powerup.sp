wakeclk power-up: VDD ramps with EN held low, then EN rises

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

* The macro's supply and the bench's own driver and load supply ramp together.
* The reference keeps its own supply, as a user's always-on source would.
.param ramp = 1u rise = 1.02u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vload vload 0 pwl(0 0 {ramp} {vdd})
xiref iref iref_source current={iref}

ven en_ramp 0 pwl(0 0 {rise} 0 {rise + 100p} {vdd})
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk

* trim code, 32 untrimmed unless a row sets another
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* 1 mV seed on the EN rising ramp, as in the whole-macro bench
.param seed_charge = {2.7p * 0.5m}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {seed_charge / 100p} * (max(min((time - rise) / 100p, 1), 0) - max(min((time - rise - 100p) / 100p, 1), 0))

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(ready) v(clkout) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.xmacro.det) v(xdut.xmacro.ckdiv) i(vdd)

* READY, twelve CLKOUT rising edges, then 1 ns so the last one completes.
* The step ceiling is 25 ps, not the other decks' 10 ps, because the quiet
* 1 us ramp would otherwise take 100,000 steps. After EN the truncation error
* sets the step; against a 10 ps ceiling at tt this moved EN to clock by
* 0.4 ns and the start-up by 0.7 ns (doc/notes/simulation-time.md).
stop when v(ready) > 0.5
tran 10p 1600n 0 25p
let edges = 0
while edges < 12
  delete all
  stop when v(clkout) < 0.3
  resume
  delete all
  stop when v(clkout) > 0.6
  resume
  let edges = edges + 1
end
delete all
let finish = time[length(time) - 1] + 1n
stop when time > $&finish
resume

let supply = v(vdd)
let en = v(en)
let ready = v(ready)
let clkout = v(clkout)
let tank = v(xdut.xmacro.dp) - v(xdut.xmacro.dn)
let det = v(xdut.xmacro.det)
let ckdiv = v(xdut.xmacro.ckdiv)
let idd = -i(vdd)
wrdata powerup.dat supply en ready clkout tank det ckdiv idd
rusage time
quit
.endc
.end
