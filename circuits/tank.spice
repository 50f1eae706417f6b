* wakeclk tank: lumped transformer and cap_cmim tuning

.subckt tank dp dn gp gn vdd vb vss

* drain windings
ldp dp ndp 5n
rdp ndp vdd 3.14
ldn dn ndn 5n
rdn ndn vdd 3.14

* gate windings
lgn gn ngn 5n
rgn ngn vb 3.14
lgp gp ngp 5n
rgp ngp vb 3.14

* dp drives gn, dn drives gp, in phase
kdg1 ldp lgn 0.85
kdg2 ldn lgp 0.85

* Fixed tuning, shrunk from 29.7 um and 21 um sides when the trim bank came in,
* so that code 32 keeps tt near 1.00 GHz; the bank adds the rest of the
* capacitance. The split between VSS and across the pair is unchanged.
* tuning to VSS
xcdp dp vss cap_cmim w=23.73u l=23.73u
xcdn dn vss cap_cmim w=23.73u l=23.73u
xcgp gp vss cap_cmim w=23.73u l=23.73u
xcgn gn vss cap_cmim w=23.73u l=23.73u

* differential tuning
xcdd dp dn cap_cmim w=16.78u l=16.78u
xcgg gp gn cap_cmim w=16.78u l=16.78u

.ends tank
