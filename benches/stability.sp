wakeclk loop gains of core and tank

.include benches/parts.spice
.include circuits/wakeclk.spice

* The qualifier holds clk_en and READY low until it has counted ckdiv, which
* never runs while the loop is broken. This deck's many analyses take a lookup
* table of those reset outputs in place of the RTL, because the cosimulated
* Icarus run can't be restarted between analyses.
.model qualifier_logic d_genlut (rise_delay=[20p 20p] fall_delay=[20p 20p]
+ input_load=[1f 1f 1f] table_values="0000000000000000")

vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_ramp 0 {vdd}
xen en en_ramp vload 0 sg13g2_buf_1
xiref iref iref_source current={iref}

* loop broken at the gates: tank side gpt gnt, pair side gp gn, where the
* detector and buffer inputs load it as in the macro
.param trim_code = 32
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vload 0 trim_source code={trim_code}
xdut vdd 0 en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 gp gn gpt gnt wakeclk_open
xclkout_load clkout vload 0 output_load
xready_load ready vload 0 output_load

* The gate windings' centre tap is VB, and the common-mode loop closes through
* it. The lumped transformer has no capacitance there; the drawn one will (its
* centre-tap metal over the substrate, the VB wire from the core, a decoupling
* capacitor a user may add). So the common-mode runs add cvb to the macro's
* own 10 fF wire load, from 10 fF to 100 pF, an AC short above 0.1 GHz, and
* the post script keeps the worst. The differential runs keep 10 fF, since VB
* is a virtual ground in that mode.
cvb xdut.vb 0 10f

* injections at both gates, common mode first
vinjp gp gpt dc 0 ac 1
vinjn gn gnt dc 0 ac 1
iinjp 0 gpt dc 0 ac 0
iinjn 0 gnt dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* common mode, once for each VB termination; benches/stability_post.py reads
* the same list
foreach cv 10f 30f 100f 300f 1p 3p 10p 100p
  alter cvb = $cv
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter vinjp acmag = 1
  alter vinjn acmag = 1
  ac dec 200 0.1g 30g
  wrdata cm_voltage_{$cv}.dat v(gpt) v(gp)
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  ac dec 200 0.1g 30g
  wrdata cm_current_{$cv}.dat i(vinjp)
end
alter cvb = 10f

* differential mode: the n side in antiphase
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjp acmag = 1
alter vinjn acmag = 1
alter vinjn acphase = 180
ac dec 200 0.1g 30g
wrdata dm_voltage.dat v(gpt) v(gp)
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
alter iinjn acphase = 180
ac dec 200 0.1g 30g
wrdata dm_current.dat i(vinjp)

rusage time
quit
.endc
.end
