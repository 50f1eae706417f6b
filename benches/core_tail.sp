wakeclk core alone: tail current at its dc operating point

.include benches/parts.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xiref iref iref_source

* 3.14 ohm stands for the dc resistance of each tank winding
rdp vdd dp 3.14
rdn vdd dn 3.14
rgp vb gp 3.14
rgn vb gn 3.14

xcore dp dn gp gn vb nbias iref en enb vdd 0 core

.control
op
let tail_ma = 1000 * (v(vdd) - v(dp) + v(vdd) - v(dn)) / 3.14
let vb_v = v(vb)
let nbias_v = v(nbias)
print tail_ma vb_v nbias_v
rusage time
quit
.endc
.end
