wakeclk whole macro from the EN edge

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* EN: 100 ps ramps at times that the control block sets while the run is
* paused (each source holds one edge time in volts, 1 s meaning never), then a
* kit buffer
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

* 1 mV seed: during the EN rising ramp this source moves a charge of
* 2.7 pF x 0.5 mV into dp and out of dn, the drain tuning capacitance's share
* of a 1 mV differential step. It lasts 200 ps, too short for the windings to
* take current, so the imbalance starts on the capacitors alone.
.param seed_charge = {2.7p * 0.5m}
bseed xdut.xmacro.dn xdut.xmacro.dp i = {seed_charge / 100p} * (max(min((time - v(rise)) / 100p, 1), 0) - max(min((time - v(rise) - 100p) / 100p, 1), 0))

.control
set wr_singlescale
set wr_vecnames
save v(en) v(ready) v(clkout) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.xmacro.nbias) v(xdut.xmacro.vb) i(vdd)

* READY, then twelve CLKOUT rising edges. A 20 ps ceiling, 50 points a tank
* cycle: against 10 ps at slow_cold, EN to clock moved from 135.8 to 136.2 ns
* and duty from 49.74 to 49.78%, and the run took 210 s of CPU against 300 s
* (doc/notes/simulation-time.md).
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
let now = time[length(time) - 1]
alter vfall dc = $&now

* stop 10 ns after EN falls, so CLKOUT is seen held low
delete all
let finish = now + 10n
stop when time > $&finish
resume

let en = v(en)
let ready = v(ready)
let clkout = v(clkout)
let tank = v(xdut.xmacro.dp) - v(xdut.xmacro.dn)
let idd = -i(vdd)
let nbias = v(xdut.xmacro.nbias)
let vb = v(xdut.xmacro.vb)
wrdata macro.dat en ready clkout tank idd nbias vb
rusage time
quit
.endc
.end
