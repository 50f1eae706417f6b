wakeclk core alone: tail current at its dc operating point, regulated part on and off

.include benches/parts.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* The regulator is not part of the core, so a second IREF source stands in for
* it and feeds xregref one unit, which turns the regulated part fully on.
xiref iref iref_source current={iref}
xnreg nreg iref_source current={iref}

* 3.14 ohm stands for the dc resistance of each tank winding
rdp vdd dp 3.14
rdn vdd dn 3.14
rgp vb gp 3.14
rgn vb gn 3.14

xcore dp dn gp gn vb nbias nreg iref en enb vdd 0 core

* fixed part alone: a second core with nreg tied to vss
xiref_fixed iref_fixed iref_source current={iref}
rdp_fixed vdd dp_fixed 3.14
rdn_fixed vdd dn_fixed 3.14
rgp_fixed vb_fixed gp_fixed 3.14
rgn_fixed vb_fixed gn_fixed 3.14

xcore_fixed dp_fixed dn_fixed gp_fixed gn_fixed vb_fixed nbias_fixed 0 iref_fixed en enb vdd 0 core

.control
op
let tail_ma = 1000 * (v(vdd) - v(dp) + v(vdd) - v(dn)) / 3.14
let fixed_ma = 1000 * (v(vdd) - v(dp_fixed) + v(vdd) - v(dn_fixed)) / 3.14
let vb_v = v(vb)
let nbias_v = v(nbias)
let nreg_v = v(nreg)
print tail_ma fixed_ma vb_v nbias_v nreg_v
rusage time
quit
.endc
.end
