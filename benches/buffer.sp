wakeclk buffer testbench, two bursts
.include circuits/buffer.spice

.param amp=0.45
.param vbias={0.75*vdd}

* supplies
vdd vdd 0 {vdd}
vbuf vddbuf 0 {vdd}

* gate sines in anti-phase around the bench VB
vgp gps 0 sin({vbias} {amp} 1g 0 0 0)
vgn gns 0 sin({vbias} {amp} 1g 0 0 180)
rgp gps gp 50
rgn gns gn 50

* nbias from the core's reference device
iref vdd nbias 50u
rref vdd nbias 1meg
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* EN bursts: 5 to 110 ns and 210 to 280 ns
ven enraw 0 pwl(0 0 5n 0 5.1n {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd} 280n {vdd} 280.1n 0)
xenbuf en enraw vdd 0 sg13g2_buf_1
xenb enb en vdd 0 sg13g2_inv_1

* clk_en rises one gate delay after a rising ckdiv edge, then holds
varm armraw 0 pwl(0 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0)
xarmbuf arm armraw vdd 0 sg13g2_buf_1
xckdivb ckdivb ckdiv vdd 0 sg13g2_inv_1
xarmsync armsync armsyncb ckdivb arm en vdd 0 sg13g2_dfrbp_1
xset clk_en ckdiv armsync hold vdd 0 sg13g2_a21o_1
xhold hold clk_en armsync vdd 0 sg13g2_and2_1

* ckdiv load: detector clock input and wire
cckdiv ckdiv 0 10f

* device under test
xdut gp gn ckdiv clk_en en enb nbias clkout vddbuf 0 buffer

* CLKOUT load: wire and the next buffer
cload clkout 0 50f
xload loadout clkout vdd 0 sg13g2_buf_4

.options method=gear reltol=1e-4

.control
* The transient is started here and not by a .tran line, which batch mode would run a second time.
save v(vdd) v(gp) v(gn) v(en) v(ckdiv) v(clk_en) v(clkout) i(vbuf)
tran 50p 300n
let half = v(vdd)[0]/2

* divide ratio over 8 ckdiv periods
let vgate = v(gp) - v(gn)
meas tran sine_start when vgate=0 rise=20
meas tran sine_stop when vgate=0 rise=28
meas tran ckdiv_start when v(ckdiv)=$&half rise=4
meas tran ckdiv_stop when v(ckdiv)=$&half rise=12
let ck_ratio = (ckdiv_stop - ckdiv_start)/(sine_stop - sine_start)
echo "ck_ratio = $&ck_ratio"

* duty over CLKOUT periods 5 to 12 of the first burst
meas tran clkout_start when v(clkout)=$&half rise=5
meas tran clkout_stop when v(clkout)=$&half rise=13
let high_sum = 0
let k = 5
while k le 12
  meas tran up when v(clkout)=$&half rise=$&k
  meas tran down when v(clkout)=$&half fall=$&k
  let high_sum = high_sum + down - up
  unlet up down
  let k = k + 1
end
let duty_pct = 100*high_sum/(clkout_stop - clkout_start)
echo "duty_pct = $&duty_pct"

* first pulse of each burst
meas tran up1 when v(clkout)=$&half rise=1
meas tran down1 when v(clkout)=$&half fall=1
meas tran next1 when v(clkout)=$&half rise=2
meas tran up2 when v(clkout)=$&half rise=1 td=200n
meas tran down2 when v(clkout)=$&half fall=1 td=200n
meas tran next2 when v(clkout)=$&half rise=2 td=200n
let high1 = down1 - up1
let high2 = down2 - up2
let low1 = next1 - down1
let low2 = next2 - down2
let first_high_ns = 0.5e9*(high1 + high2 - mag(high1 - high2))
let first_low_ns = 0.5e9*(low1 + low2 - mag(low1 - low2))
echo "first_high_ns = $&first_high_ns"
echo "first_low_ns = $&first_low_ns"

* clk_en against the ckdiv edge that launched it
meas tran clk_en_rise1 when v(clk_en)=$&half rise=1
meas tran clk_en_rise2 when v(clk_en)=$&half rise=2
let launch1 = clk_en_rise1 - 1n
let launch2 = clk_en_rise2 - 1n
meas tran ckdiv_launch1 when v(ckdiv)=$&half rise=1 td=$&launch1
meas tran ckdiv_launch2 when v(ckdiv)=$&half rise=1 td=$&launch2
let delay1 = clk_en_rise1 - ckdiv_launch1
let delay2 = clk_en_rise2 - ckdiv_launch2
let clk_en_delay_ps = 0.5e12*(delay1 + delay2 - mag(delay1 - delay2))
echo "clk_en_delay_ps = $&clk_en_delay_ps"

* CLKOUT held low before clk_en and after EN falls
meas tran en_rise1 when v(en)=$&half rise=1
meas tran en_fall1 when v(en)=$&half fall=1
meas tran en_rise2 when v(en)=$&half rise=2
meas tran en_fall2 when v(en)=$&half fall=2
let before1 = up1 - 200p
let before2 = up2 - 200p
let quiet_end1 = 0.5*(clk_en_rise1 + before1 + mag(clk_en_rise1 - before1))
let quiet_end2 = 0.5*(clk_en_rise2 + before2 + mag(clk_en_rise2 - before2))
let settled1 = en_fall1 + 4n
let settled2 = en_fall2 + 4n
let quiet = ((time ge en_rise1) and (time le quiet_end1)) or ((time ge settled1) and (time le en_rise2))
let quiet = quiet or ((time ge en_rise2) and (time le quiet_end2)) or (time ge settled2)
let early_v = vecmax(v(clkout)*quiet)
echo "early_v = $&early_v"

* buffer supply while CLKOUT runs, 8 ckdiv periods
meas tran ibuf avg i(vbuf) from=60n to=92n
let idd_ma = -1e3*ibuf
echo "idd_ma = $&idd_ma"

* totaltime alone prints nothing when the transient runs from the control block
rusage time
.endc
.end
