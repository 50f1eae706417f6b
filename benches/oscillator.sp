wakeclk oscillator: steady tank with the whole macro as its load

.include benches/parts.spice
.include circuits/wakeclk.spice

.model qualifier_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qualifier.vvp"] delay=200p

vdd vdd 0 {vdd}
vload vload 0 {vdd}
xiref iref iref_source

* EN rises at once and falls at 120 ns, so the ring-down is in the window
ven en_ramp 0 pwl(0 0 0.1n 0 0.2n {vdd} 120n {vdd} 120.1n 0)
xen en en_ramp vload 0 sg13g2_buf_1

xdut vdd 0 en iref clkout ready wakeclk
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* kicks once the bias has settled: 50 fC differential, 100 fC common mode on both drains
ikick_dm xdut.dn xdut.dp pulse(0 1m 20n 10p 10p 40p)
ikick_cmp 0 xdut.dp pulse(0 2m 20n 10p 10p 40p)
ikick_cmn 0 xdut.dn pulse(0 2m 20n 10p 10p 40p)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.tail) v(xdut.nbias) v(xdut.xdetector.nbias_f)
tran 5p 160n 0 5p
let en = v(en)
let tank = v(xdut.dp) - v(xdut.dn)
let vdg_p = v(xdut.dp) - v(xdut.gp)
let vdg_n = v(xdut.dn) - v(xdut.gn)
let tail = v(xdut.xcore.tail)
let nbias = v(xdut.nbias)
let nbias_copy = v(xdut.xdetector.nbias_f)
wrdata oscillator.dat en tank vdg_p vdg_n tail nbias nbias_copy
rusage time
quit
.endc
.end
