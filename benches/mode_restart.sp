wakeclk restart: EN falls during start-up and rises again before the tank and VB have decayed

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* EN falls 25 ns after it rises, with the tank still growing and det low,
* and rises again after 20 ns, well inside the VB decay
.param rise1 = 5n fall1 = 30n rise2 = 50n
ven en_ramp 0 pwl(0 0 {rise1} 0 {rise1 + 100p} {vdd} {fall1} {vdd} {fall1 + 100p} 0 {rise2} 0 {rise2 + 100p} {vdd})
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk

* trim code, 32 untrimmed unless a row sets another
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* 1 mV seed on each EN rising ramp, as in the whole-macro bench
.param seed_charge = {2.7p * 0.5m}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {seed_charge / 100p} * (max(min((time - rise1) / 100p, 1), 0) - max(min((time - rise1 - 100p) / 100p, 1), 0)
+ + max(min((time - rise2) / 100p, 1), 0) - max(min((time - rise2 - 100p) / 100p, 1), 0))

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(clkout) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.xmacro.det) v(xdut.xmacro.ckdiv) i(vdd)

* final burst: READY, twelve CLKOUT rising edges, then 1 ns so the last one completes
* (a 20 ps ceiling, as in the macro and stop benches)
stop when v(ready) > 0.5
tran 20p 600n 0 20p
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

let en = v(en)
let ready = v(ready)
let clkout = v(clkout)
let tank = v(xdut.xmacro.dp) - v(xdut.xmacro.dn)
let det = v(xdut.xmacro.det)
let ckdiv = v(xdut.xmacro.ckdiv)
let idd = -i(vdd)
wrdata mode_restart.dat en ready clkout tank det ckdiv idd
rusage time
quit
.endc
.end
