wakeclk oscillator: steady tank with the whole macro as its load

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source current={iref}

* EN rises at once and falls at 120 ns, so the ring-down is in the window
ven en_ramp 0 pwl(0 0 0.1n 0 0.2n {vdd} 120n {vdd} 120.1n 0)
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 wakeclk

* trim code, 32 untrimmed unless a row sets another
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* kicks once the bias has settled: 50 fC differential, 100 fC common mode on both drains
ikick_dm xdut.xmacro.dn xdut.xmacro.dp pulse(0 1m 20n 10p 10p 40p)
ikick_cmp 0 xdut.xmacro.dp pulse(0 2m 20n 10p 10p 40p)
ikick_cmn 0 xdut.xmacro.dn pulse(0 2m 20n 10p 10p 40p)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.gp) v(xdut.gn) v(xdut.xmacro.xcore.tail) v(xdut.xmacro.nbias) v(xdut.xmacro.xdetector.nbias_f)

* the bank's inner nodes and switch gates, for the stress on its switches
save v(xdut.xmacro.xtrim.xd0.vp) v(xdut.xmacro.xtrim.xd0.vn) v(xdut.xmacro.xtrim.xd0.ap)
save v(xdut.xmacro.xtrim.xd0.an) v(xdut.xmacro.xtrim.xd1.vp) v(xdut.xmacro.xtrim.xd1.vn)
save v(xdut.xmacro.xtrim.xd1.ap) v(xdut.xmacro.xtrim.xd1.an) v(xdut.xmacro.xtrim.xd2.vp)
save v(xdut.xmacro.xtrim.xd2.vn) v(xdut.xmacro.xtrim.xd2.ap) v(xdut.xmacro.xtrim.xd2.an)
save v(xdut.xmacro.xtrim.xd3.vp) v(xdut.xmacro.xtrim.xd3.vn) v(xdut.xmacro.xtrim.xd3.ap)
save v(xdut.xmacro.xtrim.xd3.an) v(xdut.xmacro.xtrim.xd4.vp) v(xdut.xmacro.xtrim.xd4.vn)
save v(xdut.xmacro.xtrim.xd4.ap) v(xdut.xmacro.xtrim.xd4.an) v(xdut.xmacro.xtrim.xd5.vp)
save v(xdut.xmacro.xtrim.xd5.vn) v(xdut.xmacro.xtrim.xd5.ap) v(xdut.xmacro.xtrim.xd5.an)
save v(xdut.xmacro.xtrim.xg0.vp) v(xdut.xmacro.xtrim.xg0.vn) v(xdut.xmacro.xtrim.xg0.ap)
save v(xdut.xmacro.xtrim.xg0.an) v(xdut.xmacro.xtrim.xg1.vp) v(xdut.xmacro.xtrim.xg1.vn)
save v(xdut.xmacro.xtrim.xg1.ap) v(xdut.xmacro.xtrim.xg1.an) v(xdut.xmacro.xtrim.xg2.vp)
save v(xdut.xmacro.xtrim.xg2.vn) v(xdut.xmacro.xtrim.xg2.ap) v(xdut.xmacro.xtrim.xg2.an)
save v(xdut.xmacro.xtrim.xg3.vp) v(xdut.xmacro.xtrim.xg3.vn) v(xdut.xmacro.xtrim.xg3.ap)
save v(xdut.xmacro.xtrim.xg3.an) v(xdut.xmacro.xtrim.xg4.vp) v(xdut.xmacro.xtrim.xg4.vn)
save v(xdut.xmacro.xtrim.xg4.ap) v(xdut.xmacro.xtrim.xg4.an) v(xdut.xmacro.xtrim.xg5.vp)
save v(xdut.xmacro.xtrim.xg5.vn) v(xdut.xmacro.xtrim.xg5.ap) v(xdut.xmacro.xtrim.xg5.an)
save v(xdut.xmacro.xtrim.tb0) v(xdut.xmacro.xtrim.tb1) v(xdut.xmacro.xtrim.tb2)
save v(xdut.xmacro.xtrim.tb3) v(xdut.xmacro.xtrim.tb4) v(xdut.xmacro.xtrim.tb5)

* the precharge's nets, for the same stress
save v(vdd) v(xdut.xmacro.eni) v(xdut.xmacro.xtrim.pre) v(xdut.xmacro.xtrim.pre_b) v(xdut.xmacro.xtrim.late_b)
save v(xdut.xmacro.xtrim.delayed) v(xdut.xmacro.xtrim.stack) v(xdut.xmacro.xtrim.half)
save v(xdut.xmacro.xtrim.half_top) v(xdut.xmacro.xtrim.half_bottom) v(xdut.xmacro.xtrim.mid0)
save v(xdut.xmacro.xtrim.mid1) v(xdut.xmacro.xtrim.mid2) v(xdut.xmacro.xtrim.mid3)
save v(xdut.xmacro.xtrim.mid4) v(xdut.xmacro.xtrim.mid5) v(xdut.xmacro.xtrim.pg0)
save v(xdut.xmacro.xtrim.pg1) v(xdut.xmacro.xtrim.pg2) v(xdut.xmacro.xtrim.pg3)
save v(xdut.xmacro.xtrim.pg4) v(xdut.xmacro.xtrim.pg5)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xdut.xmacro.xtrim.en_b) v(xdut.xmacro.xtrim.rail)
save v(xdut.xmacro.xtrim.xdrive0.tb_n) v(xdut.xmacro.xtrim.xdrive1.tb_n) v(xdut.xmacro.xtrim.xdrive2.tb_n)
save v(xdut.xmacro.xtrim.xdrive3.tb_n) v(xdut.xmacro.xtrim.xdrive4.tb_n) v(xdut.xmacro.xtrim.xdrive5.tb_n)
save v(xdut.xmacro.xtrim.xdrive0.high) v(xdut.xmacro.xtrim.xdrive1.high) v(xdut.xmacro.xtrim.xdrive2.high)
save v(xdut.xmacro.xtrim.xdrive3.high) v(xdut.xmacro.xtrim.xdrive4.high) v(xdut.xmacro.xtrim.xdrive5.high)
* the amplitude loop's nets, for reading its waveforms
save v(xdut.xmacro.nreg) v(xdut.xmacro.xregulator.integrator) v(xdut.xmacro.hold) v(xdut.xmacro.target) v(xdut.xmacro.limit)
* A 10 ps ceiling, 100 points a cycle. Gear's frequency error is then -0.13%
* (-0.033% at 5 ps), far inside the frequency row; the trim search times the
* tank at 5 ps, and the wake bench compares two runs at one step. Against 5 ps at slow_hot the amplitude
* moved from 0.7259 to 0.7251 V, and at fast_cold with 60 uA and code 0 the
* whole-run drain-to-gate peak from 1.463 to 1.461 V; the run took 248 s of
* CPU against 390 s at slow_hot.
tran 10p 160n 0 10p
let en = v(en)
let tank = v(xdut.xmacro.dp) - v(xdut.xmacro.dn)
let vdg_p = v(xdut.xmacro.dp) - v(xdut.gp)
let vdg_n = v(xdut.xmacro.dn) - v(xdut.gn)
let tail = v(xdut.xmacro.xcore.tail)
let nbias = v(xdut.xmacro.nbias)
let nbias_copy = v(xdut.xmacro.xdetector.nbias_f)
wrdata oscillator.dat en tank vdg_p vdg_n tail nbias nbias_copy
wrdata oscillator_bank.dat v(xdut.xmacro.dp) v(xdut.xmacro.dn) v(xdut.gp) v(xdut.gn) v(xdut.xmacro.xtrim.xd0.vp) v(xdut.xmacro.xtrim.xd0.vn) v(xdut.xmacro.xtrim.xd0.ap) v(xdut.xmacro.xtrim.xd0.an) v(xdut.xmacro.xtrim.xd1.vp) v(xdut.xmacro.xtrim.xd1.vn) v(xdut.xmacro.xtrim.xd1.ap) v(xdut.xmacro.xtrim.xd1.an) v(xdut.xmacro.xtrim.xd2.vp) v(xdut.xmacro.xtrim.xd2.vn) v(xdut.xmacro.xtrim.xd2.ap) v(xdut.xmacro.xtrim.xd2.an) v(xdut.xmacro.xtrim.xd3.vp) v(xdut.xmacro.xtrim.xd3.vn) v(xdut.xmacro.xtrim.xd3.ap) v(xdut.xmacro.xtrim.xd3.an) v(xdut.xmacro.xtrim.xd4.vp) v(xdut.xmacro.xtrim.xd4.vn) v(xdut.xmacro.xtrim.xd4.ap) v(xdut.xmacro.xtrim.xd4.an) v(xdut.xmacro.xtrim.xd5.vp) v(xdut.xmacro.xtrim.xd5.vn) v(xdut.xmacro.xtrim.xd5.ap) v(xdut.xmacro.xtrim.xd5.an) v(xdut.xmacro.xtrim.xg0.vp) v(xdut.xmacro.xtrim.xg0.vn) v(xdut.xmacro.xtrim.xg0.ap) v(xdut.xmacro.xtrim.xg0.an) v(xdut.xmacro.xtrim.xg1.vp) v(xdut.xmacro.xtrim.xg1.vn) v(xdut.xmacro.xtrim.xg1.ap) v(xdut.xmacro.xtrim.xg1.an) v(xdut.xmacro.xtrim.xg2.vp) v(xdut.xmacro.xtrim.xg2.vn) v(xdut.xmacro.xtrim.xg2.ap) v(xdut.xmacro.xtrim.xg2.an) v(xdut.xmacro.xtrim.xg3.vp) v(xdut.xmacro.xtrim.xg3.vn) v(xdut.xmacro.xtrim.xg3.ap) v(xdut.xmacro.xtrim.xg3.an) v(xdut.xmacro.xtrim.xg4.vp) v(xdut.xmacro.xtrim.xg4.vn) v(xdut.xmacro.xtrim.xg4.ap) v(xdut.xmacro.xtrim.xg4.an) v(xdut.xmacro.xtrim.xg5.vp) v(xdut.xmacro.xtrim.xg5.vn) v(xdut.xmacro.xtrim.xg5.ap) v(xdut.xmacro.xtrim.xg5.an) v(xdut.xmacro.xtrim.tb0) v(xdut.xmacro.xtrim.tb1) v(xdut.xmacro.xtrim.tb2) v(xdut.xmacro.xtrim.tb3) v(xdut.xmacro.xtrim.tb4) v(xdut.xmacro.xtrim.tb5) v(vdd) v(xdut.xmacro.eni) v(xdut.xmacro.xtrim.pre) v(xdut.xmacro.xtrim.pre_b) v(xdut.xmacro.xtrim.late_b) v(xdut.xmacro.xtrim.delayed) v(xdut.xmacro.xtrim.stack) v(xdut.xmacro.xtrim.half) v(xdut.xmacro.xtrim.half_top) v(xdut.xmacro.xtrim.half_bottom) v(xdut.xmacro.xtrim.mid0) v(xdut.xmacro.xtrim.mid1) v(xdut.xmacro.xtrim.mid2) v(xdut.xmacro.xtrim.mid3) v(xdut.xmacro.xtrim.mid4) v(xdut.xmacro.xtrim.mid5) v(xdut.xmacro.xtrim.pg0) v(xdut.xmacro.xtrim.pg1) v(xdut.xmacro.xtrim.pg2) v(xdut.xmacro.xtrim.pg3) v(xdut.xmacro.xtrim.pg4) v(xdut.xmacro.xtrim.pg5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xdut.xmacro.xtrim.en_b) v(xdut.xmacro.xtrim.rail) v(xdut.xmacro.xtrim.xdrive0.tb_n) v(xdut.xmacro.xtrim.xdrive1.tb_n) v(xdut.xmacro.xtrim.xdrive2.tb_n) v(xdut.xmacro.xtrim.xdrive3.tb_n) v(xdut.xmacro.xtrim.xdrive4.tb_n) v(xdut.xmacro.xtrim.xdrive5.tb_n) v(xdut.xmacro.xtrim.xdrive0.high) v(xdut.xmacro.xtrim.xdrive1.high) v(xdut.xmacro.xtrim.xdrive2.high) v(xdut.xmacro.xtrim.xdrive3.high) v(xdut.xmacro.xtrim.xdrive4.high) v(xdut.xmacro.xtrim.xdrive5.high)
wrdata oscillator_loop.dat v(xdut.xmacro.nreg) v(xdut.xmacro.xregulator.integrator) v(xdut.xmacro.hold) v(xdut.xmacro.target) v(xdut.xmacro.limit)
rusage time
quit
.endc
.end
