wakeclk loop gains of core and tank

.include benches/parts.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xiref iref iref_source

* loop broken at the gates: tank side gpt gnt, core side gp gn, where the
* detector and buffer inputs load it as in the macro
vclk_en clk_en 0 0
xcore dp dn gp gn vb nbias iref en enb vdd 0 core
xtank dp dn gpt gnt vdd vb 0 tank
xdetector gp gn vb ckdiv en enb nbias det vdd 0 detector
xbuffer gp gn ckdiv clk_en en enb nbias clkout vdd 0 buffer
xclkout_load clkout vdd 0 output_load

* The gate windings' centre tap is VB, and the common-mode loop closes through
* it. The lumped transformer has no capacitance there; the drawn one will (its
* centre-tap metal over the substrate, the VB wire from the core, a decoupling
* capacitor a user may add). So the common-mode runs sweep cvb from the
* macro's wire load (10 fF, as in wakeclk.spice) to 100 pF, an AC short
* above 0.1 GHz, and the post script keeps the worst. The differential runs
* use the wire load alone, since VB is a virtual ground in that mode.
cvb vb 0 10f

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
