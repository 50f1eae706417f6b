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

* tuning to VSS
xcdp dp vss cap_cmim w=29.7u l=29.7u
xcdn dn vss cap_cmim w=29.7u l=29.7u
xcgp gp vss cap_cmim w=29.7u l=29.7u
xcgn gn vss cap_cmim w=29.7u l=29.7u

* differential tuning
xcdd dp dn cap_cmim w=21u l=21u
xcgg gp gn cap_cmim w=21u l=21u

.ends tank
