* wakeclk amplitude regulator

.subckt regulator hold target limit steer vb armed nbias nreg vdd vss

* mirror gate filter, as in the detector
xrnf nbias nbias_f vss rppd w=0.5u l=20u b=0 $ about 11 kohm
xcnf nbias_f vss cap_cmim w=10u l=10u $ 150 fF, 1.6 ns with xrnf

* integrator
* NMOS inputs, each with its own 10 uA sink and a resistor between the sources,
* so the degeneration drops nothing at balance and the inputs keep their
* headroom at slow_cold. The resistor sets Gm near 1/(20k + 2/gm), about 37 uS,
* and lets the output slew at up to 20 uA. Long loads give the OTA a DC gain
* near 50, so the loop leaves a few mV of static error, not the 0.13 of each
* IREF change that a gain near 8 left.
xmit side_target target source_target vss sg13_lv_nmos w=4u l=0.5u ng=2 $ weak inversion at 10 uA, so its VGS stays low
xmih integrator hold source_hold vss sg13_lv_nmos w=4u l=0.5u ng=2 $ same as xmit
xrdeg source_target source_hold vss rppd w=0.5u l=38.5u b=0 $ about 20 kohm
xmst source_target nbias_f ota_ground vss sg13_lv_nmos w=0.8u l=0.5u $ 10 uA
xmsh source_hold nbias_f ota_ground vss sg13_lv_nmos w=0.8u l=0.5u $ 10 uA
xmog ota_ground armed vss vss sg13_lv_nmos w=4u l=0.13u $ the OTA runs only once armed, so nothing fights the hold switch
xmlt side_target side_target vdd vdd sg13_lv_pmos w=8u l=2u $ mirror load, long for its output resistance, wide so its VSG leaves the output room at 1.08 V
xmlh integrator side_target vdd vdd sg13_lv_pmos w=8u l=2u $ same as xmlt
xcint integrator vss cap_cmim w=13u l=13u $ 0.25 pF, the loop's dominant pole; 0.73 pF left a slow tail that outlasted the step bench (doc/notes/regulation-loop-stability.md)

* hold at R on
* The integrator is held at VB from EN low until the detector is armed, because
* the target settles more slowly than the hold node and would turn R away at
* the start. VB is half the replica's VGS above the steering reference,
* enough to have the pair fully over and little for the integrator to walk
* back once released. The switch has its own well at VB: with its well at VDD
* it barely conducted at slow_cold while VB rose.
xmpre integrator armed vb vb sg13_lv_pmos w=4u l=0.13u ng=2 $ about 2 kohm at slow_cold, a few ns with xcint

* steering pair
* A unit of current goes to the mirror that feeds nreg or to VDD. Turning R
* down at its gate, not steering its drain current, leaves the tail's headroom
* as it is. The reference gate is the divider's tap at 12/24, so the sources
* stay 0.2 V or more above VSS at slow_cold.
xmsf feed integrator steer_source vss sg13_lv_nmos w=16u l=0.5u ng=8 $ weak inversion: whole within about 0.12 V, so none is lost at slow
xmsa vdd steer steer_source vss sg13_lv_nmos w=16u l=0.5u ng=8 $ same as xmsf
xmsu steer_source nbias_f vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ one unit, 50 uA
xmfd feed feed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ 1:1 mirror into nreg
xmfo nreg feed vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ same as xmfd

* attack path
* A pair with twice the feed's current sends it, once the hold node is a little
* over the limit tap, through a PMOS mirror into the feed mirror's diode, which
* then passes nothing on to nreg, so R is off by then whatever IREF is. The pair
* cannot pull on nreg itself, because its sources sit above the unit's VGS at
* the fast corners.
xmah attack hold attack_source vss sg13_lv_nmos w=16u l=0.26u ng=8 $ weak inversion for a sharp knee
xmal vdd limit attack_source vss sg13_lv_nmos w=16u l=0.26u ng=8 $ same as xmah
xmau1 attack_source nbias_f vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ one unit
xmau2 attack_source nbias_f vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ second unit, 100 uA in all
xmad attack attack vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 $ short, so this mirror adds well under a ns
xmao feed attack vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 $ same as xmad

* dead zone
* An eighth of a unit fed into the attack diode's node is taken first, so the
* pair's tail below the knee, some 5 to 8% of its current at slow with 40 uA,
* hardly reaches R.
xmzu zone_bias nbias_f vss vss sg13_lv_nmos w=1u l=0.5u $ a quarter unit
xmzd zone_bias zone_bias vdd vdd sg13_lv_pmos w=2u l=0.5u $ PMOS reference for it
xmzs attack zone_bias vdd vdd sg13_lv_pmos w=1u l=0.5u $ 1:2, 6 uA

* attack pull-down
* Without a feed nreg only falls through its own one-unit diode, which slows
* as it empties. The attack current pulls it down directly as well: 100 uA
* empties its 0.35 pF by 0.2 V in under a ns.
xmap drain attack vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4 $ same as xmad
xmdd drain drain vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ two units
xmpd nreg drain vss vss sg13_lv_nmos w=8u l=0.5u ng=4 $ same as xmdd

* wire estimates, plain capacitors
cwire_integrator integrator vss 3f
cwire_feed feed vss 3f
cwire_drain drain vss 2f
cwire_attack attack vss 3f

.ends regulator
