# Buffer: slow tail start at slow_cold

The first cut isolated the tail gates from nbias with a transmission gate and pulled the local gate to VSS in power-down. At slow_cold the ck delay was still moving 25 ps some 30 ns after EN rose, and ck_ratio read 3.994 instead of 4. nbias sits near 0.54 V at that corner, so neither device of the transmission gate had more than a few tens of millivolts of overdrive, and the local gate charged through subthreshold conduction. The tails now take nbias directly, and each has an NMOS switch at its source with en on its gate, which sees the full supply and drops about 11 mV. The delay settles within a few nanoseconds and ck_ratio reads 4.000 at every corner.
