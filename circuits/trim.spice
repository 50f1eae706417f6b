* wakeclk trim: 6-bit switched-capacitor bank on the drain and gate resonators
*
* Code 32 (trim5 high, the rest low) is the untrimmed code; a higher code adds
* capacitance and lowers the frequency. Each bit switches two equal sections,
* one across dp/dn and one across gp/gn, so the drain and gate resonators move
* together and n stays near 0.5 (architecture, Frequency trim, Bank). Each
* section is split like the fixed tuning: a switched capacitor from each node
* to VSS and a switched pair across the two nodes, so the common mode moves no
* more than the differential mode (design review, T5).
*
* Off, a switch's inner nodes sit at VDD/2 through rppd, so neither junction
* forward-biases while the tank swings about VDD and no terminal pair sees
* more than the swing plus VDD/2. On, the same nodes are at VSS and the gate at
* VDD. With EN low every divider is cut, and the switches keep the code, so
* the bank draws only leakage in power-down, most of it through the on
* switches' gate oxide (doc/notes/trim-drive-leakage.md).

* Drive of one bit. tb follows the code pin, as the switches are set before EN
* rises, and the divider that holds the off nodes at VDD/2 runs from rail,
* which is at VDD only while EN is high, and only while the bit is off. pg
* passes the bank's precharge pulse while the bit is off.
.subckt trim_drive code pre pre_b half rail tb mid pg vdd vss ld=320u
xpinp tb_n code vdd vdd sg13_lv_pmos w=1u l=0.13u      $ the pin sees one small inverter
xpinn tb_n code vss vss sg13_lv_nmos w=0.5u l=0.13u
xtbp tb tb_n vdd vdd sg13_lv_pmos w=2u l=0.25u          $ tb is static in a burst, but the swing couples into the gates; 0.25 um leaks a quarter
xtbn tb tb_n vss vss sg13_lv_nmos w=2u l=0.13u          $ an off bit's gates must not rise with the swing, or its switches leak the off nodes down

* divider, on while the bit is off and EN is high
xhigh high tb rail vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ some 8 mV at the MSB's 14 uA, so mid stays near the precharge level
xrtop high mid vss rppd w=0.5u l={ld}    $ 640 squares, about 0.17 Mohm: 3.6 uA a divider at 1.2 V
xrbot mid vss vss rppd w=0.5u l={ld}     $ equal halves put mid at VDD/2

* precharge gate
xpgp pg tb pre vdd sg13_lv_pmos w=0.5u l=0.13u   $ passes pre while the bit is off
xpgo pg tb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ bit on: its nodes sit at VSS already
xpgl pg pre_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ the PMOS alone would leave pg a threshold above VSS
xpmid mid pg half vss sg13_lv_nmos w=1u l=0.13u  $ mid's divider alone takes some 9 ns
.ends trim_drive

* One section on a resonator pair p/n. A bit's drain and gate sections are
* the same cell with the same sizes.
.subckt trim_section p n tb mid pg half vss cv=10u cp=10u sv=1u svng=1 sp=1u spng=1 lb=435u
* capacitors to VSS, one a node
xcvp p vp cap_cmim w={cv} l={cv}
xcvn n vn cap_cmim w={cv} l={cv}
xsvp vp tb vss vss sg13_lv_nmos w={sv} l=0.13u ng={svng}  $ minimum length: least on-resistance a femtofarad of off capacitance
xsvn vn tb vss vss sg13_lv_nmos w={sv} l=0.13u ng={svng}
* capacitor pair across the nodes; the switch sees two capacitors in series,
* so about half the width gives it the same Q as the switches to VSS
xcpp p ap cap_cmim w={cp} l={cp}
xcpn n an cap_cmim w={cp} l={cp}
xsp ap tb an vss sg13_lv_nmos w={sp} l=0.13u ng={spng}
* off-node bias: 870 squares, about 0.23 Mohm, far above the off capacitance's
* reactance at 1 GHz (some 0.4 kohm at the MSB), so it adds no loss that counts
xrvp vp mid vss rppd w=0.5u l={lb}
xrvn vn mid vss rppd w=0.5u l={lb}
xrap ap mid vss rppd w=0.5u l={lb}
xran an mid vss rppd w=0.5u l={lb}
* precharge switches: about 1 kohm at the end of the charge at slow_cold, and
* a few fF on nodes of some 0.1 to 0.6 pF
xpvp vp pg half vss sg13_lv_nmos w=2u l=0.13u
xpvn vn pg half vss sg13_lv_nmos w=2u l=0.13u
xpap ap pg half vss sg13_lv_nmos w=2u l=0.13u
xpan an pg half vss sg13_lv_nmos w=2u l=0.13u
.ends trim_section

* The bank. Capacitor sides grow by about sqrt(2) a bit, so the areas are
* binary once the perimeter and the switch's off capacitance are counted
* (trim_curve prints each bit's weight in LSBs). The bank spans about 0.36 of
* the code-0 capacitance: code 63 stays below 0.98 GHz at fast_cold and code 0
* above 1.02 GHz at slow_hot (design review, T1). The top of the range is held
* to about 1.13 GHz at fast_cold, because code 0 there gives the largest swing
* and the pair's running drain-to-gate peak must stay under 1.5 V
* (doc/notes/trim-code0-stress.md). The switch widths double a bit, 2 um
* fingers; the MSB section's Q is about 170 at ss, 1.08 V, 85 C against the 50
* that the plan asks (design review, T2).
.subckt trim dp dn gp gn trim5 trim4 trim3 trim2 trim1 trim0 en vdd vss

* EN complement and the dividers' supply
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xrail rail en_b vdd vdd sg13_lv_pmos w=12u l=0.25u ng=6 $ 0.25 um against leakage, some 10 mV with every divider on at code 0

* Precharge. EN low grounds every divider, so after EN rises the off nodes
* would charge to VDD/2 through their 0.23 Mohm bias resistors for some
* hundreds of ns, and the frequency after READY would sit about 0.1% below its
* settled value. For about 15 ns after EN rises a stiff half-supply source
* charges them, and the dividers then hold them.
xrdelay en delayed vss rppd w=0.5u l=190u      $ 380 squares, about 0.1 Mohm
xcdelay delayed vss cap_cmim w=12u l=12u       $ about 0.22 pF: 22 ns, so pre lasts about 15 ns
xlatep late_b delayed vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlaten late_b delayed vss vss sg13_lv_nmos w=0.5u l=0.13u
xprep1 pre_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xprep2 pre_b late_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpren1 pre_b en stack vss sg13_lv_nmos w=0.5u l=0.13u
xpren2 stack late_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xprep pre pre_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xpren pre pre_b vss vss sg13_lv_nmos w=1u l=0.13u
* half supply while pre: the rppd sets the ratio, the switches add little
xhalfp half_top pre_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xhalfrt half_top half vss rppd w=2u l=4u       $ 2 squares, about 0.53 kohm
xhalfrb half half_bottom vss rppd w=2u l=4u
xhalfn half_bottom pre vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xhalfo half pre_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ otherwise half floats and leaks below VSS, and every precharge switch with it

xdrive0 trim0 pre pre_b half rail tb0 mid0 pg0 vdd vss trim_drive ld=320u
xd0 dp dn tb0 mid0 pg0 half vss trim_section cv=3.43u cp=3.35u sv=12.3u svng=5 sp=5.5u spng=2 lb=435u
xg0 gp gn tb0 mid0 pg0 half vss trim_section cv=3.43u cp=3.35u sv=12.3u svng=5 sp=5.5u spng=2 lb=435u
xdrive1 trim1 pre pre_b half rail tb1 mid1 pg1 vdd vss trim_drive ld=320u
xd1 dp dn tb1 mid1 pg1 half vss trim_section cv=4.45u cp=4.29u sv=24.6u svng=13 sp=11.0u spng=5 lb=435u
xg1 gp gn tb1 mid1 pg1 half vss trim_section cv=4.45u cp=4.29u sv=24.6u svng=13 sp=11.0u spng=5 lb=435u
xdrive2 trim2 pre pre_b half rail tb2 mid2 pg2 vdd vss trim_drive ld=320u
xd2 dp dn tb2 mid2 pg2 half vss trim_section cv=5.91u cp=5.58u sv=49.2u svng=25 sp=22.1u spng=11 lb=435u
xg2 gp gn tb2 mid2 pg2 half vss trim_section cv=5.91u cp=5.58u sv=49.2u svng=25 sp=22.1u spng=11 lb=435u
xdrive3 trim3 pre pre_b half rail tb3 mid3 pg3 vdd vss trim_drive ld=320u
xd3 dp dn tb3 mid3 pg3 half vss trim_section cv=8.03u cp=7.49u sv=98.5u svng=50 sp=44.2u spng=23 lb=435u
xg3 gp gn tb3 mid3 pg3 half vss trim_section cv=8.03u cp=7.49u sv=98.5u svng=50 sp=44.2u spng=23 lb=435u
* the two upper bits' mid nodes charge the largest off capacitance through
* their bias resistors when EN rises: a stiffer divider, at twice and four
* times the current
xdrive4 trim4 pre pre_b half rail tb4 mid4 pg4 vdd vss trim_drive ld=160u
xd4 dp dn tb4 mid4 pg4 half vss trim_section cv=11.10u cp=10.25u sv=196.8u svng=99 sp=88.2u spng=44 lb=435u
xg4 gp gn tb4 mid4 pg4 half vss trim_section cv=11.10u cp=10.25u sv=196.8u svng=99 sp=88.2u spng=44 lb=435u
xdrive5 trim5 pre pre_b half rail tb5 mid5 pg5 vdd vss trim_drive ld=80u
xd5 dp dn tb5 mid5 pg5 half vss trim_section cv=15.52u cp=14.20u sv=393.7u svng=197 sp=176.5u spng=89 lb=435u
xg5 gp gn tb5 mid5 pg5 half vss trim_section cv=15.52u cp=14.20u sv=393.7u svng=197 sp=176.5u spng=89 lb=435u
.ends trim
