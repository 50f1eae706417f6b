* wakeclk amplitude detector

.subckt detector gp gn vb ckdiv en enb nbias det hold target limit steer armed vdd vss

* mirror gate filter
* The shared mirror gate carries about 20 mV peak to peak at twice the tank
* frequency, coupled from the tail node. A 1.6 ns low-pass leaves about 1 mV
* of it on this block's copies.
xrnf nbias nbias_f vss rppd w=0.5u l=20u b=0 ; about 11 kohm
xcnf nbias_f vss cap_cmim w=10u l=10u ; 150 fF, many times the copies' gates

* peak followers
xmfp follower_supply gp hold vss sg13_lv_nmos w=4u l=0.3u ng=2 ; weak inversion at 5 uA, so the hold node loses little of the peak
xmfn follower_supply gn hold vss sg13_lv_nmos w=4u l=0.3u ng=2 ; same as xmfp
xmfs follower_supply enb vdd vdd sg13_lv_pmos w=2u l=0.13u ; cuts the followers while VB and the tank are still up after EN falls
xchold hold vss cap_cmim w=14u l=14u ; 290 fF, about 17 mV of droop between gate peaks
xmbs hold en bleed vss sg13_lv_nmos w=1u l=0.13u ; bleed switch, a few mV of drop
xmb1 bleed nbias_f vss vss sg13_lv_nmos w=0.4u l=0.5u ; 5 uA unit
xmb2 bleed nbias_f vss vss sg13_lv_nmos w=0.4u l=0.5u ; 10 uA bleed, 34 mV/ns of droop for a falling envelope

* replica follower
xmr1 replica_supply vb replica vss sg13_lv_nmos w=4u l=0.3u ng=2 ; two hold followers' worth on the 10 uA sink
xmr2 replica_supply vb replica vss sg13_lv_nmos w=4u l=0.3u ng=2 ; same as xmr1, the divider current returning here puts it about 20% under their density
xmrs replica_supply enb vdd vdd sg13_lv_pmos w=2u l=0.13u ; same as xmfs
xmrw replica en replica_sink vss sg13_lv_nmos w=1u l=0.13u ; same as xmbs
xmrm1 replica_sink nbias_f vss vss sg13_lv_nmos w=0.4u l=0.5u ; 5 uA unit
xmrm2 replica_sink nbias_f vss vss sg13_lv_nmos w=0.4u l=0.5u ; 5 uA unit

* threshold and regulation taps
* The taps sit at fixed shares of the replica's VGS above the replica, because the
* hold node's rise for a given gate peak tracks that VGS over process and
* temperature, while a fixed IR step from a mirrored current does not. The
* detector's reference is at 4/24, about 0.15 V of gate peak a side. The
* regulator's target is at 17/24, about 0.85 V of differential tank amplitude,
* and its limit at 19/24, about 0.1 V of amplitude higher. The tap at 12/24
* is the regulator's steering reference. The divider draws
* about 1.8 uA from VB at tt.
xmdw divider_top enb vb vdd sg13_lv_pmos w=1u l=0.13u ; opens the divider in power-down
xrd24 divider_top divider23 vss rppd w=0.5u l=15.75u b=0 ; 8.2 k units, so every ratio holds at the resistor corners
xrd23 divider23 divider22 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd22 divider22 divider21 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd21 divider21 divider20 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd20 divider20 limit vss rppd w=0.5u l=15.75u b=0 ; unit
xrd19 limit divider18 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd18 divider18 target vss rppd w=0.5u l=15.75u b=0 ; unit
xrd17 target divider16 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd16 divider16 divider15 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd15 divider15 divider14 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd14 divider14 divider13 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd13 divider13 steer vss rppd w=0.5u l=15.75u b=0 ; unit
xrd12 steer divider11 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd11 divider11 divider10 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd10 divider10 divider9 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd9 divider9 divider8 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd8 divider8 divider7 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd7 divider7 divider6 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd6 divider6 divider5 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd5 divider5 reference vss rppd w=0.5u l=15.75u b=0 ; unit
xrd4 reference divider3 vss rppd w=0.5u l=15.75u b=0 ; the detector's reference at 4/24
xrd3 divider3 divider2 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd2 divider2 divider1 vss rppd w=0.5u l=15.75u b=0 ; unit
xrd1 divider1 replica vss rppd w=0.5u l=15.75u b=0 ; unit
xcref reference vss cap_cmim w=10u l=10u ; 150 fF against the kickback of the wide input pair, about 4 ns with the divider

* power-down clamps
xmch hold enb vss vss sg13_lv_nmos w=1u l=0.13u ; empties the hold node in a few ns
xmcr reference enb vss vss sg13_lv_nmos w=1u l=0.13u ; same as xmch

* arming delay
* The StrongARM is held in reset for about 29 ns after EN rises (23 ns at
* fast_hot), because the reference settles more slowly than the hold node and an
* early decision would trip on no swing at all.
xmau arm_ramp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; precharge while EN is low
xmaw arm_ramp en arm_sink vss sg13_lv_nmos w=0.5u l=0.13u ; series switch, negligible drop at 5 uA
xmam arm_sink nbias_f vss vss sg13_lv_nmos w=0.4u l=0.5u ; 5 uA unit, stops once the ramp reaches VSS
xcarm arm_ramp vss cap_cmim w=12u l=12u ; 216 fF, six time constants of the reference even at fast_hot
xarm armed arm_ramp vdd vss sg13g2_inv_1

* StrongARM
* The inputs sit only 0.42 to 0.56 V below VDD at ss, 1.08 V and 85 C with
* IREF at 40 uA, so the pair runs near weak inversion there. Its W/L and the
* tail set how fast a decision completes; the ckdiv high phase is 2 ns.
xclock clock_b ckdiv armed vdd vss sg13g2_nand2_2 ; drives the tail and four resets, about 0.1 ns faster than the X1 cell
xmt tail clock_b vdd vdd sg13_lv_pmos w=8u l=0.13u ; 4u added 0.17 ns to a slow_hot decision
xmih side_hold hold tail vdd sg13_lv_pmos w=12u l=0.2u ; four times the current of 4u/0.4u at 0.42 to 0.56 V of VSG, ss and 85 C, and 1.5 times its area for the offset
xmir side_ref reference tail vdd sg13_lv_pmos w=12u l=0.2u ; same as xmih
xmph out_hold out_ref side_hold vdd sg13_lv_pmos w=2u l=0.13u ; regenerative pair, minimum length for speed, wide for matching
xmpr out_ref out_hold side_ref vdd sg13_lv_pmos w=2u l=0.13u ; same as xmph
xmnh out_hold out_ref vss vss sg13_lv_nmos w=2u l=0.26u ; eight times the area of a 0.5u/0.13u pair, about 3.5 mV sigma of offset
xmnr out_ref out_hold vss vss sg13_lv_nmos w=2u l=0.26u ; same as xmnh
xmrsh side_hold clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ; resets only need to empty a few fF
xmrsr side_ref clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ; same as xmrsh
xmroh out_hold clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ; same as xmrsh
xmror out_ref clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ; same as xmrsh

* set-reset latch
xsense_hold sense_spare out_hold vdd vss sg13g2_inv_1 ; balances the load on out_ref
xsense_ref set_b out_ref vdd vss sg13g2_inv_1
xlatch det set_b det_b vdd vss sg13g2_nand2_1
xlatch_b det_b en det vdd vss sg13g2_nand2_1

.ends detector
