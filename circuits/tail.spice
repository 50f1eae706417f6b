* wakeclk tail mirror: fixed and regulated parts, with power-down switch

.subckt tail tail iref nbias nreg en enb vdd vss

* reference switch
xswn iref en nbias vss sg13_lv_nmos w=4u l=0.13u ng=2 $ a transmission gate, because iref sits mid-rail
xswp iref enb nbias vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ PMOS half, twice as wide for its mobility
xclamp nbias enb vss vss sg13_lv_nmos w=1u l=0.13u $ holds every mirror off in power-down
xclampr nreg enb vss vss sg13_lv_nmos w=1u l=0.13u $ same for the regulated part

* fixed part
xref nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 50 uA at 12.5 uA/um, the unit that other blocks copy
xfixed tail nbias vss vss sg13_lv_nmos w=68u l=0.5u ng=34 $ 17 units; L of 0.5 um keeps its flicker low

* regulated part, fed at nreg by the regulator
xregref nreg nreg vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ one unit, drawn beside xref
xregulated tail nreg vss vss sg13_lv_nmos w=68u l=0.5u ng=34 $ 17 units, interleaved with xfixed

.ends tail
