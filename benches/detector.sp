wakeclk detector, gate sines of 0.10 and 0.20 V a side

.param amp=0.10
.param iref=50u
.options method=gear reltol=1e-4

* supplies
vbench bench_supply 0 {vdd}
vdet detector_supply 0 {vdd}

* mirror reference
iref bench_supply nbias {iref}
rref bench_supply nbias 1meg
xmref nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* gate bias, about the divider's impedance and decoupling
vvb vb_source 0 {0.75*vdd}
rvb vb_source vb 1.7k
cvb vb 0 2.6p

* gate drive in anti-phase, riding on VB as the windings do
vgp gp_source vb sin(0 {amp} 1g 0 0 0)
vgn gn_source vb sin(0 {amp} 1g 0 0 180)
rgp gp_source gp 50
rgn gn_source gn 50

* enable, held high from 5 ns to 170 ns
ven en_source 0 pwl(0 0 5n 0 5.1n {vdd} 170n {vdd} 170.1n 0)
xbuffer_en en en_source bench_supply 0 sg13g2_buf_1
xinvert_en enb en bench_supply 0 sg13g2_inv_1

* divided clock from 6 ns
vck ck_source 0 pulse(0 {vdd} 6n 50p 50p 1.95n 4n)
xbuffer_ck ckdiv ck_source bench_supply 0 sg13g2_buf_1

xdut gp gn vb ckdiv en enb nbias det hold target limit steer armed detector_supply 0 detector
xload det_load det bench_supply 0 sg13g2_buf_1

.control
save v(det) v(en) v(hold) v(xdut.reference) i(vdet) v(detector_supply) v(ckdiv) v(xdut.set_b)

* small swing
tran 5p 200n 0 10p
meas tran supply_small avg v(detector_supply) from=1n to=4n
meas tran det_small find v(det) at=168n
meas tran hold_small find v(hold) at=190.1n
meas tran ref_small find v(xdut.reference) at=190.1n
let det_small_frac = det_small / supply_small
print det_small_frac
let pd_small = (hold_small + ref_small + abs(hold_small - ref_small)) / 2
set pd_small = "$&pd_small"

* large swing
alterparam amp=0.20
reset
tran 5p 200n 0 10p
meas tran supply_large avg v(detector_supply) from=1n to=4n
meas tran det_large find v(det) at=168n
meas tran hold_large find v(hold) at=190.1n
meas tran ref_large find v(xdut.reference) at=190.1n
let det_large_frac = det_large / supply_large
print det_large_frac

let en_level = v(en) / supply_large
let det_level = v(det) / supply_large
* Trip time from the time det spends high before EN falls, so that a detector
* that never trips reads the whole window (about 160 ns) and voids no figure.
meas tran en_rise when en_level=0.5 rise=1
let det_high = det_level gt 0.5
meas tran det_high_s integ det_high from=5n to=165n
let trip_ns = (165n - en_rise - det_high_s) * 1e9
print trip_ns

* Decision time: ckdiv rising to set_b falling in the evaluation that starts
* at 162 ns, long after the trip. A comparator that has not decided when that
* ckdiv period ends reads the whole period, 4 ns, in place of no value.
let ck_level = v(ckdiv) / supply_large
let set_level = v(xdut.set_b) / supply_large
meas tran ck_rise when ck_level=0.5 rise=1 td=161n
let decided = 166n
meas tran decided when set_level=0.5 fall=1 td=161n
let decide_ns = (decided - ck_rise) * 1e9
print decide_ns

let pd_large = (hold_large + ref_large + abs(hold_large - ref_large)) / 2
let pd_hold_v = ($pd_small + pd_large + abs($pd_small - pd_large)) / 2
print pd_hold_v

meas tran idd_mean avg i(vdet) from=40n to=165n
let idd_ua = -idd_mean * 1e6
print idd_ua

rusage time
.endc

.end
