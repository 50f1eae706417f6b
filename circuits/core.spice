* wakeclk core: pair, tail mirror and gate bias

.include circuits/pair.spice
.include circuits/tail.spice
.include circuits/bias.spice

.subckt core dp dn gp gn vb nbias nreg iref en enb vdd vss

xpair dp dn gp gn tail vss pair
xtail tail iref nbias nreg en enb vdd vss tail
xbias vb en enb vdd vss bias

.ends core
