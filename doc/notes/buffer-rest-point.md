# Buffer: ck stuck high at small gate swing

With gate sines of 30 mV a side, ck did not toggle at slow_cold or slow_hot, and with no swing at all it sat high. The push-pull output o2 rests where its two mirror currents balance, which is the VGS of the NMOS diode xn3c (0.74 V at slow_cold), well above the threshold of the inverter that follows. The second pair was also in triode, with only 0.15 V across it under the PMOS diodes. We widened the PMOS mirrors and gave them l=0.26u for a lower VSG and better matching, raised the CML load to 4.7 kohm to lower the second pair's input, and made xn3o 15% wider than xn3c so that o2 and ck rest low. ck now toggles from 20 to 25 mV a side at every corner, and all eight mismatch samples toggle at 50 mV.
