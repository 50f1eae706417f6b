wakeclk stop: EN falls while the clock runs, the ring-down, and a burst after 100 ns of power-down

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* EN: 100 ps ramps at times that the control block sets while the run is
* paused (each source holds one edge time in volts, 1 s meaning never)
vrise rise 0 5n
vfall fall 0 1
vrise2 rise2 0 1
ben en_ramp 0 v = {vdd} * (max(min((time - v(rise)) / 100p, 1), 0) - max(min((time - v(fall)) / 100p, 1), 0)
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
bseed xdut.xmacro.dn xdut.xmacro.dp i = {seed_charge / 100p} * (max(min((time - v(rise)) / 100p, 1), 0) - max(min((time - v(rise) - 100p) / 100p, 1), 0)
+ + max(min((time - v(rise2)) / 100p, 1), 0) - max(min((time - v(rise2) - 100p) / 100p, 1), 0))

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(clkout) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.gp) v(xdut.gn) v(xdut.xmacro.det) v(xdut.xmacro.ckdiv) i(vdd)

* READY and twelve CLKOUT rising edges. A 20 ps ceiling, as in the macro
* bench: against 10 ps, CLKOUT low after the stop moved from 1.01 to 1.014 ns
* and the later burst's EN to clock from 137.8 to 138.3 ns at slow_cold, and
* the ring-down's drain-to-gate peak stayed 1.298 V at fast_cold.
stop when v(ready) > 0.5
tran 20p 900n 0 20p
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

* EN falls 1 ns into a high phase, the case where the last pulse is cut
delete all
let now = time[length(time) - 1] + 1n
stop when time > $&now
resume
let now = time[length(time) - 1]
alter vfall dc = $&now

* 100 ns of power-down: the tank rings down in about 5 ns and VB in about
* 20 ns, and the detector's hold and the comparator's decision must be gone
* when EN rises again
delete all
let wake = now + 100n
stop when time > $&wake
resume
let now = time[length(time) - 1]
alter vrise2 dc = $&now

* second burst: READY, twelve CLKOUT rising edges, then 1 ns so the last one completes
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
let vdg_p = v(xdut.xmacro.dp) - v(xdut.gp)
let vdg_n = v(xdut.xmacro.dn) - v(xdut.gn)
let det = v(xdut.xmacro.det)
let ckdiv = v(xdut.xmacro.ckdiv)
let idd = -i(vdd)
wrdata mode_stop.dat en ready clkout tank vdg_p vdg_n det ckdiv idd
rusage time
quit
.endc
.end
