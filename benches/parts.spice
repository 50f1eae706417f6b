* wakeclk bench parts

* IREF source: a PMOS mirror on its own 1.2 V supply, so VDD never carries it
.subckt iref_source iref current=50u
vsupply supply 0 1.2
iset gate 0 {current}
xref gate gate supply supply sg13_lv_pmos w=4u l=1u ng=2
xout iref gate supply supply sg13_lv_pmos w=4u l=1u ng=2
.ends iref_source

* output load: 50 fF of wire and an sg13g2_buf_4 input
.subckt output_load out vdd vss
cwire out vss 50f
xload sink out vdd vss sg13g2_buf_4
.ends output_load
