wakeclk recount: EN falls during the qualifier's count and rises again soon after

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* EN: 100 ps ramps at times that the control block sets while the run is
* paused (each source holds one edge time in volts, 1 s meaning never)
vrise1 rise1 0 5n
vfall1 fall1 0 1
vrise2 rise2 0 1
ben en_ramp 0 v = {vdd} * (max(min((time - v(rise1)) / 100p, 1), 0) - max(min((time - v(fall1)) / 100p, 1), 0)
+ + max(min((time - v(rise2)) / 100p, 1), 0))
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk

* trim code, 32 untrimmed unless a row sets another
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* 1 mV seed on each EN rising ramp, as in the whole-macro bench
.param seed_charge = {2.7p * 0.5m}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {seed_charge / 100p} * (max(min((time - v(rise1)) / 100p, 1), 0) - max(min((time - v(rise1) - 100p) / 100p, 1), 0)
+ + max(min((time - v(rise2)) / 100p, 1), 0) - max(min((time - v(rise2) - 100p) / 100p, 1), 0))

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(clkout) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.xmacro.det) v(xdut.xmacro.ckdiv) i(vdd)

* aborted burst: EN falls 8 ckdiv cycles after det rises, halfway through the count
* (a 20 ps ceiling, as in the macro and stop benches)
stop when v(xdut.xmacro.det) > 0.5
tran 20p 800n 0 20p
let cycles = 0
while cycles < 8
  delete all
  stop when v(xdut.xmacro.ckdiv) < 0.3
  resume
  delete all
  stop when v(xdut.xmacro.ckdiv) > 0.6
  resume
  let cycles = cycles + 1
end
let now = time[length(time) - 1]
alter vfall1 dc = $&now

* 20 ns low, less than the VB decay
delete all
let wake = now + 20n
stop when time > $&wake
resume
let now = time[length(time) - 1]
alter vrise2 dc = $&now

* final burst: READY, twelve CLKOUT rising edges, then 1 ns so the last one completes
delete all
stop when v(ready) > 0.5
resume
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
wrdata mode_recount.dat en ready clkout tank det ckdiv idd
rusage time
quit
.endc
.end
