* wakeclk amplitude detector

.subckt detector gp gn vb ckdiv en enb nbias det vdd vss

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

* threshold offset
* The reference sits one sixth of the replica's VGS above the replica, because the
* hold node's rise for a given gate peak tracks that VGS over process and
* temperature, while a fixed IR step from a mirrored current does not. The divider
* draws about 1.8 uA from VB at tt.
xmdw divider_top enb vb vdd sg13_lv_pmos w=1u l=0.13u ; opens the divider in power-down
xrdh1 divider_top divider1 vss rppd w=0.5u l=63u b=0 ; 32 k units, so the ratio holds at the resistor corners
xrdh2 divider1 divider2 vss rppd w=0.5u l=63u b=0 ; same as xrdh1
xrdh3 divider2 divider3 vss rppd w=0.5u l=63u b=0 ; same as xrdh1
xrdh4 divider3 divider4 vss rppd w=0.5u l=63u b=0 ; same as xrdh1
xrdh5 divider4 reference vss rppd w=0.5u l=63u b=0 ; same as xrdh1
xrdl reference replica vss rppd w=0.5u l=63u b=0 ; tap at 1/6, about 58 mV at tt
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
xclock clock_b ckdiv armed vdd vss sg13g2_nand2_1
xmt tail clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; evaluates in well under a ckdiv half period
xmih side_hold hold tail vdd sg13_lv_pmos w=4u l=0.4u ; PMOS pair for inputs of 0.4 to 0.7 V; its offset dominates, so four times the area of 2u/0.2u
xmir side_ref reference tail vdd sg13_lv_pmos w=4u l=0.4u ; same as xmih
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

* wire estimates, plain capacitors
cwire_hold hold vss 5f
cwire_reference reference vss 5f
cwire_clock clock_b vss 3f
cwire_armed armed vss 2f
cwire_out_hold out_hold vss 1f
cwire_out_ref out_ref vss 1f

.ends detector
