* wakeclk core: pair, tail mirror and gate bias

.include circuits/pair.spice
.include circuits/tail.spice
.include circuits/bias.spice

.subckt core dp dn gp gn vb nbias iref en enb vdd vss

xpair dp dn gp gn tail vss pair
xtail tail iref nbias en enb vdd vss tail
xbias vb en enb vdd vss bias

* Estimated wire loads, until the core is drawn. The tail node gets its wire
* and no more, because a capacitor there would remove the common-mode
* degeneration.
cwdp dp vss 20f
cwdn dn vss 20f
cwgp gp vss 20f
cwgn gn vss 20f
cwtail tail vss 10f
cwvb vb vss 10f
cwnbias nbias vss 10f

.ends core
