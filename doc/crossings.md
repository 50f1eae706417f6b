# Crossings

This file is written by design/sim_report.py from the logs of `make -j4 crossings`,
which runs `signoff sim design/crossings.toml BENCH --corner CORNER --samples 0` for each
bench and case below. The locked corners are crossed: process against supply and temperature, and the passives against the transistors.

The core is simulated from its extracted layout and the other blocks from their
schematics. Each section copies what the run printed: its figures, and each row
that the bench feeds, judged at that corner. A run that printed no row line, or a
row missed or not measured, is shown as printed. signoff sim words a row "on the
schematic" whenever any block is a schematic; the core's netlist in each run
folder is its extraction (netlists/core.spice).

Written on 2026-12-24.

| Case | Conditions |
|---|---|
| ss_high_cold | ss, 1.32 V, -40 C, res and cap wcs |
| ff_low_hot | ff, 1.08 V, 85 C, res and cap bcs |
| ss_low_cold_fast_passives | ss, 1.08 V, -40 C, res and cap bcs |
| ff_high_cold_slow_passives | ff, 1.32 V, -40 C, res and cap wcs |

## ss_high_cold

### tank

```
tank ss_high_cold: zdrain_ohm=503.38, f_low=9.4109e+08, f_high=9.9544e+08, ztrans_ohm=499.94, f_ghz=0.96788, mode_q=17.807
row tank_drain_impedance, met on the schematic: 503.3809 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 17.80682 (at least 17, at most 21)
```

### stability

```
stability ss_high_cold: cm_loop_gain=8.464e-05, cm_crossing_ghz=22.63, dm_loop_gain=2.8, dm_crossing_ghz=0.9516
row common_mode_stability, met on the schematic: 8.464e-05 (at most 0.5)
```

### detector

```
detector ss_high_cold: supply_small=1.32, det_small=1.138e-07, hold_small=3.0756e-05, ref_small=5.4409e-05, det_small_frac=8.621e-08, supply_large=1.32, det_large=1.32, hold_large=3.0148e-05, ref_large=5.4565e-05, det_large_frac=1, en_rise=5.1356e-09, det_rise=4.7425e-08, trip_ns=42.289, pd_hold_v=5.4565e-05, idd_mean=-3.3386e-05, idd_ua=33.386
row detector_quiet, met on the schematic: 8.621015e-08 (at most 0.1)
row detector_trip, met on the schematic: 1 (at least 0.9)
```

### buffer

```
buffer ss_high_cold: sine_start=2.0001e-08, sine_stop=2.8001e-08, ckdiv_start=1.9161e-08, ckdiv_stop=5.1161e-08, ck_ratio=4, clkout_start=5.5337e-08, clkout_stop=8.7336e-08, up=5.5337e-08..8.3336e-08, down=5.7334e-08..8.5334e-08, duty_pct=49.927, up1=3.9336e-08, down1=4.1335e-08, next1=4.3337e-08, up2=2.4834e-07, down2=2.5033e-07, next2=2.5234e-07, first_high_ns=1.9964, first_low_ns=2.002, clk_en_rise1=3.5271e-08, clk_en_rise2=2.4427e-07, ckdiv_launch1=3.516e-08, ckdiv_launch2=2.4416e-07, clk_en_delay_ps=110.68, en_rise1=5.1907e-09, en_fall1=1.102e-07, en_rise2=2.1019e-07, en_fall2=2.8021e-07, early_v=3.3301e-06, ibuf=-0.00042778, idd_ma=0.42778
row buffer_divide, met on the schematic: 3.99996 (at least 3.99, at most 4.01)
row buffer_held_low, met on the schematic: 3.33012e-06 V (at most 0.1)
row buffer_first_pulse, met on the schematic: 1.9964 ns (at least 1.8)
```

### oscillator

```
oscillator ss_high_cold: freq_ghz=0.95329, tank_amplitude_v=0.7534, vdg_peak_v=1.321, tail_v=0.4858, nbias_ripple_mv=24.55, copy_ripple_mv=1.181
row frequency, met on the schematic: 0.95329 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.7534 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
```

### macro

```
macro ss_high_cold: enable_to_clock_ns=133.1, startup_90_ns=43.29, duty_pct=49.94, divide_ratio=4, power_mw=2.266, tail_settle_ns=8.166, vb_settle_ns=18.89
row enable_to_clock, met on the schematic: 133.1 ns (at most 300)
row duty_cycle, met on the schematic: 49.94 % (at least 45, at most 55)
row active_power, met on the schematic: 2.266 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 43.29 ns (at most 60)
```


## ff_low_hot

### tank

```
tank ff_low_hot: zdrain_ohm=613.88, f_low=1.0425e+09, f_high=1.0969e+09, ztrans_ohm=610.44, f_ghz=1.0694, mode_q=19.673
row tank_drain_impedance, met on the schematic: 613.8782 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 19.67259 (at least 17, at most 21)
```

### stability

```
stability ff_low_hot: cm_loop_gain=0.007524, cm_crossing_ghz=2.119, dm_loop_gain=2.846, dm_crossing_ghz=1.048
row common_mode_stability, met on the schematic: 0.007524 (at most 0.5)
```

### detector

```
detector ff_low_hot: supply_small=1.08, det_small=1.9163e-05, hold_small=3.9612e-05, ref_small=7.5259e-05, det_small_frac=1.7743e-05, supply_large=1.08, det_large=1.08, hold_large=2.7831e-05, ref_large=7.5581e-05, det_large_frac=1, en_rise=5.1374e-09, det_rise=2.7261e-08, trip_ns=22.123, pd_hold_v=7.5581e-05, idd_mean=-3.9091e-05, idd_ua=39.091
row detector_quiet, met on the schematic: 1.774306e-05 (at most 0.1)
row detector_trip, met on the schematic: 0.9999991 (at least 0.9)
```

### buffer

```
buffer ff_low_hot: sine_start=2.0001e-08, sine_stop=2.8001e-08, ckdiv_start=1.9165e-08, ckdiv_stop=5.1166e-08, ck_ratio=4.0001, clkout_start=5.5352e-08, clkout_stop=8.7352e-08, up=5.5352e-08..8.3352e-08, down=5.7362e-08..8.5362e-08, duty_pct=50.254, up1=3.9353e-08, down1=4.1362e-08, next1=4.3352e-08, up2=2.4835e-07, down2=2.5036e-07, next2=2.5235e-07, first_high_ns=2.0094, first_low_ns=1.9899, clk_en_rise1=3.5285e-08, clk_en_rise2=2.4428e-07, ckdiv_launch1=3.5165e-08, ckdiv_launch2=2.4416e-07, clk_en_delay_ps=120, en_rise1=5.2062e-09, en_fall1=1.1021e-07, en_rise2=2.1021e-07, en_fall2=2.8021e-07, early_v=1.2538e-05, ibuf=-0.00040963, idd_ma=0.40963
row buffer_divide, met on the schematic: 4.00007 (at least 3.99, at most 4.01)
row buffer_held_low, met on the schematic: 1.25379e-05 V (at most 0.1)
row buffer_first_pulse, met on the schematic: 2.00939 ns (at least 1.8)
```

### oscillator

```
oscillator ff_low_hot: freq_ghz=1.0486, tank_amplitude_v=0.9356, vdg_peak_v=1.163, tail_v=0.4668, nbias_ripple_mv=22.91, copy_ripple_mv=1.179
row frequency, met on the schematic: 1.0486 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.9356 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.163 V (at most 1.5)
```

### macro

```
macro ff_low_hot: enable_to_clock_ns=100, startup_90_ns=36.44, duty_pct=50.27, divide_ratio=4, power_mw=1.924, tail_settle_ns=7.769, vb_settle_ns=13.44
row enable_to_clock, met on the schematic: 100 ns (at most 300)
row duty_cycle, met on the schematic: 50.27 % (at least 45, at most 55)
row active_power, met on the schematic: 1.924 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 36.44 ns (at most 60)
```


## ss_low_cold_fast_passives

### tank

```
tank ss_low_cold_fast_passives: zdrain_ohm=614.15, f_low=1.0428e+09, f_high=1.0971e+09, ztrans_ohm=610.72, f_ghz=1.0696, mode_q=19.677
row tank_drain_impedance, met on the schematic: 614.1473 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 19.67663 (at least 17, at most 21)
```

### stability

```
stability ss_low_cold_fast_passives: cm_loop_gain=0.01254, cm_crossing_ghz=2.095, dm_loop_gain=3.205, dm_crossing_ghz=1.049
row common_mode_stability, met on the schematic: 0.01254 (at most 0.5)
```

### detector

```
detector ss_low_cold_fast_passives: supply_small=1.08, det_small=1.9458e-07, hold_small=3.0666e-05, ref_small=6.8116e-05, det_small_frac=1.8017e-07, supply_large=1.08, det_large=1.08, hold_large=1.5953e-05, ref_large=6.8495e-05, det_large_frac=1, en_rise=5.1756e-09, det_rise=3.9745e-08, trip_ns=34.57, pd_hold_v=6.8495e-05, idd_mean=-2.6966e-05, idd_ua=26.966
row detector_quiet, met on the schematic: 1.80171e-07 (at most 0.1)
row detector_trip, met on the schematic: 0.9999972 (at least 0.9)
```

### buffer

```
buffer ss_low_cold_fast_passives: sine_start=2.0001e-08, sine_stop=2.8001e-08, ckdiv_start=1.9411e-08, ckdiv_stop=5.141e-08, ck_ratio=3.9999, clkout_start=5.5711e-08, clkout_stop=8.771e-08, up=5.5711e-08..8.3711e-08, down=5.7699e-08..8.57e-08, duty_pct=49.711, up1=3.971e-08, down1=4.1699e-08, next1=4.3711e-08, up2=2.4871e-07, down2=2.507e-07, next2=2.5271e-07, first_high_ns=1.9891, first_low_ns=2.0113, clk_en_rise1=3.56e-08, clk_en_rise2=2.446e-07, ckdiv_launch1=3.541e-08, ckdiv_launch2=2.4441e-07, clk_en_delay_ps=189.7, en_rise1=5.2525e-09, en_fall1=1.1028e-07, en_rise2=2.1025e-07, en_fall2=2.8028e-07, early_v=2.4886e-06, ibuf=-0.00036602, idd_ma=0.36602
row buffer_divide, met on the schematic: 3.99987 (at least 3.99, at most 4.01)
row buffer_held_low, met on the schematic: 2.48864e-06 V (at most 0.1)
row buffer_first_pulse, met on the schematic: 1.9891 ns (at least 1.8)
```

### oscillator

```
oscillator ss_low_cold_fast_passives: freq_ghz=1.0507, tank_amplitude_v=0.8613, vdg_peak_v=1.081, tail_v=0.3388, nbias_ripple_mv=29.07, copy_ripple_mv=1.671
row frequency, met on the schematic: 1.0507 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8613 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro ss_low_cold_fast_passives: enable_to_clock_ns=117.4, startup_90_ns=39.72, duty_pct=49.72, divide_ratio=4, power_mw=1.693, tail_settle_ns=7.696, vb_settle_ns=13.89
row enable_to_clock, met on the schematic: 117.4 ns (at most 300)
row duty_cycle, met on the schematic: 49.72 % (at least 45, at most 55)
row active_power, met on the schematic: 1.693 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 39.72 ns (at most 60)
```


## ff_high_cold_slow_passives

### tank

```
tank ff_high_cold_slow_passives: zdrain_ohm=503.38, f_low=9.4109e+08, f_high=9.9544e+08, ztrans_ohm=499.94, f_ghz=0.96788, mode_q=17.807
row tank_drain_impedance, met on the schematic: 503.3809 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 17.80682 (at least 17, at most 21)
```

### stability

```
stability ff_high_cold_slow_passives: cm_loop_gain=8.646e-05, cm_crossing_ghz=26.52, dm_loop_gain=2.818, dm_crossing_ghz=0.9512
row common_mode_stability, met on the schematic: 8.646e-05 (at most 0.5)
```

### detector

```
detector ff_high_cold_slow_passives: supply_small=1.32, det_small=4.4608e-07, hold_small=4.81e-06, ref_small=-7.1145e-07, det_small_frac=3.3794e-07, supply_large=1.32, det_large=1.32, hold_large=5.1476e-06, ref_large=-5.6442e-07, det_large_frac=1, en_rise=5.1149e-09, det_rise=3.4806e-08, trip_ns=29.691, pd_hold_v=5.1476e-06, idd_mean=-4.2892e-05, idd_ua=42.892
row detector_quiet, met on the schematic: 3.379427e-07 (at most 0.1)
row detector_trip, met on the schematic: 1 (at least 0.9)
```

### buffer

```
buffer ff_high_cold_slow_passives: sine_start=2.0001e-08, sine_stop=2.8001e-08, ckdiv_start=1.9034e-08, ckdiv_stop=5.1032e-08, ck_ratio=3.9998, clkout_start=5.5155e-08, clkout_stop=8.7155e-08, up=5.5155e-08..8.3155e-08, down=5.7161e-08..8.516e-08, duty_pct=50.127, up1=3.9155e-08, down1=4.116e-08, next1=4.3155e-08, up2=2.4815e-07, down2=2.5016e-07, next2=2.5216e-07, first_high_ns=2.0055, first_low_ns=1.9945, clk_en_rise1=3.511e-08, clk_en_rise2=2.4411e-07, ckdiv_launch1=3.5032e-08, ckdiv_launch2=2.4403e-07, clk_en_delay_ps=78.2, en_rise1=5.1629e-09, en_fall1=1.1016e-07, en_rise2=2.1016e-07, en_fall2=2.8017e-07, early_v=5.5108e-06, ibuf=-0.00045732, idd_ma=0.45732
row buffer_divide, met on the schematic: 3.99976 (at least 3.99, at most 4.01)
row buffer_held_low, met on the schematic: 5.51083e-06 V (at most 0.1)
row buffer_first_pulse, met on the schematic: 2.0055 ns (at least 1.8)
```

### oscillator

```
oscillator ff_high_cold_slow_passives: freq_ghz=0.95275, tank_amplitude_v=0.8264, vdg_peak_v=1.321, tail_v=0.592, nbias_ripple_mv=25.34, copy_ripple_mv=1.148
row frequency, met on the schematic: 0.95275 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8264 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
```

### macro

```
macro ff_high_cold_slow_passives: enable_to_clock_ns=118.3, startup_90_ns=40.16, duty_pct=50.1, divide_ratio=4, power_mw=2.474, tail_settle_ns=7.455, vb_settle_ns=18.44
row enable_to_clock, met on the schematic: 118.3 ns (at most 300)
row duty_cycle, met on the schematic: 50.1 % (at least 45, at most 55)
row active_power, met on the schematic: 2.474 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 40.16 ns (at most 60)
```
