* wakeclk buffer: CML stage, CMOS conversion, divide-by-4 and clock gate

.subckt buffer gp gn ckdiv clk_en en enb nbias clkout vdd vss

* mirror gate filter
* The shared mirror gate carries about 20 mV peak to peak at twice the tank
* frequency, coupled from the tail node. A 1.6 ns low-pass leaves about 1 mV
* of it on this block's copies.
xrnf nbias nbias_f vss rppd w=0.5u l=20u b=0 $ about 11 kohm
xcnf nbias_f vss cap_cmim w=10u l=10u $ 150 fF, many times the copies' gates

* CML stage
xm1a o1n gp t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ gm/ID near 13, and the low VGS keeps t1 at 0.16 V at slow_cold
xm1b o1p gn t1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ matches xm1a
xm1t t1 nbias_f s1 vss sg13_lv_nmos w=12u l=0.5u ng=6 $ 150 uA at the reference's VDS, 106 to 139 uA here
xm1s s1 en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ power-down switch, 11 mV drop
xr1a vdd o1n vss rppd w=1u l=18u $ 4.7 kohm, a 0.3 V drop gives a gain near 4 and still leaves the next pair saturated
xr1b vdd o1p vss rppd w=1u l=18u $ matches xr1a
* wire estimates
c1n o1n vss 2f
c1p o1p vss 2f

* conversion, push-pull from three mirrors
xm2a da o1p t2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ low VGS for headroom under the PMOS diodes
xm2b db o1n t2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ matches xm2a
xm2t t2 nbias_f s2 vss sg13_lv_nmos w=8u l=0.5u ng=4 $ 100 uA at the reference's VDS, 71 to 95 uA here
xm2s s2 en vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ power-down switch
xp2a da da vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ wide for a low VSG at slow_cold, l=0.26u to match the mirrors
xp2b db db vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ matches xp2a
xp3a dc da vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ 1:1 with xp2a
xp3b o2 db vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 $ 1:1 with xp2b
xn3c dc dc vss vss sg13_lv_nmos w=2u l=0.26u ng=1 $ moderate inversion at 50 uA with a small load on dc
* With no gate swing the push-pull output would rest at the VGS of xn3c, which sits above the
* inverter threshold at slow corners. xn3o is 15% wider, which pulls o2 and ck low at rest on a
* matched die only: the CML and conversion offsets (about 21 mV sigma at the second pair) can
* put the rest state either side. Nothing depends on it, because the clock gate stays closed
* until READY and the detector needs far more swing than ck does.
xn3o o2 dc vss vss sg13_lv_nmos w=2.3u l=0.26u ng=1 $ 15% above xn3c, see above
xn2off o2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds o2 low while the mirrors are off
* wire estimate
c2 o2 vss 2f

* rail-to-rail ck
xi1 ckb o2 vdd vss sg13g2_inv_1
xi2 ck ckb vdd vss sg13g2_inv_1
* wire estimate
cck ck vss 5f

* Johnson divide-by-4
xff1 q1 q1b ck q2b en vdd vss sg13g2_dfrbp_1
xff2 ckdiv q2b ck q1 en vdd vss sg13g2_dfrbp_2 $ double drive, ckdiv leaves the block
* wire estimate
cckdiv ckdiv vss 5f

* clock gate
xenbuf clk_en_local clk_en vdd vss sg13g2_buf_1 $ delays clk_en past the latch's closing edge
xgate gate_open clk_en_local ckdiv en vdd vss sg13g2_dllrq_1
xand gclk ckdiv gate_open vdd vss sg13g2_and2_1

* CLKOUT driver
* The divider's and the AND's rising delays are longer than their falling ones, so the driver is
* skewed the other way to bring the duty cycle back to 50%.
xdrv1n gclkb gclk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ strong pull-down speeds the rising CLKOUT edge
xdrv1p gclkb gclk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ weak pull-up slows the falling CLKOUT edge
xdrv2n clkout gclkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ 140 ps falling delay into 55 fF at tt
xdrv2p clkout gclkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 $ 90 ps rising delay into 55 fF at tt

.ends buffer
