* wakeclk top level

* The leaf blocks core, tank, trim, detector, regulator and buffer are the library's
* cells, one file each in circuits/, and the sign-off tool supplies them to
* every deck. The qualifier runs in Icarus through d_cosim. The bench supplies
* its model line (qualifier_logic) because it holds the path of the compiled
* logic.

.subckt wakeclk vdd vss en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0
xmacro vdd vss en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 gp gn gp gn wakeclk_open
.ends wakeclk

* The macro itself, with the tank's gate windings and the bank's gate sections
* on their own ports (gpt gnt). wakeclk ties them to the pair's gates; the
* loop-gain, noise and start-up model benches break the loop there instead.
.subckt wakeclk_open vdd vss en iref clkout ready trim5 trim4 trim3 trim2 trim1 trim0 gp gn gpt gnt

* EN input buffer
xenb enb en vdd vss sg13g2_inv_1
xen eni enb vdd vss sg13g2_inv_2

* analog blocks
xcore dp dn gp gn vb nbias nreg iref eni enb vdd vss core
xtank dp dn gpt gnt vdd vb vss tank
xtrim dp dn gpt gnt trim5 trim4 trim3 trim2 trim1 trim0 eni vdd vss trim
xdetector gp gn vb ckdiv eni enb nbias det hold target limit steer armed vdd vss detector
xregulator hold target limit steer vb armed nbias nreg vdd vss regulator
xbuffer gp gn ckdiv clk_en eni enb nbias clkout vdd vss buffer

* qualifier with 20 ps bridges at VDD/2
aqin [ckdiv eni det] [ckdiv_d en_d det_d] qualifier_in
aqualifier [ckdiv_d en_d det_d] [clk_en_d ready_d] qualifier_logic
aqout [clk_en_d ready_d] [clk_en_q ready_q] qualifier_out
.model qualifier_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model qualifier_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
xclk_en clk_en clk_en_q vdd vss sg13g2_buf_1
xready ready ready_q vdd vss sg13g2_buf_1

* estimated wire loads between blocks; the core's own wiring comes from its extraction
cwdp dp vss 15f
cwdn dn vss 15f
cwgp gp vss 15f
cwgn gn vss 15f
cwvb vb vss 10f
cwnbias nbias vss 20f
cwnreg nreg vss 20f
cwhold hold vss 10f
cwtarget target vss 5f
cwlimit limit vss 5f
cwsteer steer vss 5f
cwarmed armed vss 5f
cweni eni vss 10f
cwenb enb vss 10f
cwckdiv ckdiv vss 10f
cwdet det vss 5f
cwclk_en clk_en vss 5f

* the bank sits beside the tank's capacitors
cwbank_dp dp vss 10f
cwbank_dn dn vss 10f
cwbank_gp gpt vss 10f
cwbank_gn gnt vss 10f
cwtrim5 trim5 vss 5f
cwtrim4 trim4 vss 5f
cwtrim3 trim3 vss 5f
cwtrim2 trim2 vss 5f
cwtrim1 trim1 vss 5f
cwtrim0 trim0 vss 5f

.ends wakeclk_open
