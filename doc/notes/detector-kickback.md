# StrongARM kickback moves the reference

With a 4 um by 0.3 um input pair and only gate and wire capacitance on the reference, clocking the StrongARM at tt raised the replica by 34 mV and the reference by 50 mV, against 9 mV on the hold node. The tail charge kicks both inputs up and then down again each cycle. A source follower sources current easily but is only pulled down by its sink, so it rectifies the kick into a DC shift, and the small reference node took the largest kick.

The input pair is now 2 um by 0.2 um and the reference carries a 96 fF cap_cmim. With a 150 fF capacitor the clocked shifts were 3.7 mV on the hold node and the replica and 6.8 mV on the reference, and what is left is included in the ramped trip amplitude.
