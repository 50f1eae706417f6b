* wakeclk gate bias divider

.subckt bias vb en enb vdd vss

* VB also carries the two gate tuning capacitors to VSS through the gate
* windings, 2.6 pF at tt, so the divider needs no capacitor of its own. Nine
* matched rppd units, two above VB and seven below, put VB at about 0.75 VDD
* with a source resistance of about 1.7 kohm: 4.5 ns with the gate capacitors.
* EN low opens only the top switch, and VB decays through the seven lower units
* in about 20 ns, four times the tank's ring-down.
xsw vtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ a few mV of drop at 120 uA
xrt1 vtop nt1 vss rppd w=1u l=4u $ unit: 4 squares, about 1.1 kohm
xrt2 nt1 vb vss rppd w=1u l=4u $ unit
xrb1 vb nb1 vss rppd w=1u l=4u $ unit
xrb2 nb1 nb2 vss rppd w=1u l=4u $ unit
xrb3 nb2 nb3 vss rppd w=1u l=4u $ unit
xrb4 nb3 nb4 vss rppd w=1u l=4u $ unit
xrb5 nb4 nb5 vss rppd w=1u l=4u $ unit
xrb6 nb5 nb6 vss rppd w=1u l=4u $ unit
xrb7 nb6 vss vss rppd w=1u l=4u $ unit; 7/9 of VDD leaves the tail 0.3 V at slow_cold

.ends bias
