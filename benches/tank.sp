wakeclk tank with its trim bank at code 32: drain impedance and mode Q

.include benches/parts.spice

vdd vdd 0 {vdd}
vb vb 0 {0.75 * vdd}
xtank dp dn gp gn vdd vb 0 tank

* the bank at the untrimmed code, EN high, as the oscillator runs it
.param trim_code = 32
xtrim dp dn gp gn trim5 trim4 trim3 trim2 trim1 trim0 vdd vdd 0 trim
xtrim_code trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_source code={trim_code}

* differential drive of both drains, 1 A in and out
idp 0 dp dc 0 ac 1
idn dn 0 dc 0 ac 1

.control
ac lin 2001 0.7g 1.4g
let zdrain = mag(v(dp))
let ztrans = mag(v(gn))
meas ac zdrain_ohm max zdrain
let half = zdrain_ohm / sqrt(2)
meas ac f_low when zdrain=half rise=1
meas ac f_high when zdrain=half fall=1
let f_centre = sqrt(f_low * f_high)
let mode_q = f_centre / (f_high - f_low)
meas ac ztrans_ohm max ztrans
let f_ghz = f_centre / 1e9
print zdrain_ohm ztrans_ohm f_ghz mode_q
rusage time
quit
.endc
.end
