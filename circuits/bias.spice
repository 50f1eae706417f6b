* wakeclk gate bias divider

.subckt bias vb en enb vdd vss

* EN low opens only the top switch, so VB decays through the bottom leg in
* about 20 ns while the tank rings down.
xsw vtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ a few mV of drop at 60 uA
xrtop vtop vb vss rppd w=1u l=16u $ with xrbot, VB at 0.76 VDD leaves the tail 0.3 V at slow_cold
xrbot vb vss vss rppd w=1u l=58u $ about 15 kohm, 60 uA at 1.2 V
xcvb vb vss cap_cmim w=29u l=29u $ 1.27 pF, 4.5 ns with the divider's 3.5 kohm

.ends bias
