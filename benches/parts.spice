* wakeclk bench parts

* IREF source: a PMOS mirror on its own 1.2 V supply, so VDD never carries it.
* Benches set its current from iref, which rows change with at = {iref = ...}.
.param iref = 50u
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

* trim code: each pin from the bench's own supply through 1 kohm, the output
* impedance of a register pin, since the level never moves
.subckt trim_source trim5 trim4 trim3 trim2 trim1 trim0 vdd vss code=32
elevel5 level5 vss vdd vss {floor(code / 32) - 2 * floor(code / 64)}
elevel4 level4 vss vdd vss {floor(code / 16) - 2 * floor(code / 32)}
elevel3 level3 vss vdd vss {floor(code / 8) - 2 * floor(code / 16)}
elevel2 level2 vss vdd vss {floor(code / 4) - 2 * floor(code / 8)}
elevel1 level1 vss vdd vss {floor(code / 2) - 2 * floor(code / 4)}
elevel0 level0 vss vdd vss {code - 2 * floor(code / 2)}
rdrive5 level5 trim5 1k
rdrive4 level4 trim4 1k
rdrive3 level3 trim3 1k
rdrive2 level2 trim2 1k
rdrive1 level1 trim1 1k
rdrive0 level0 trim0 1k
.ends trim_source
