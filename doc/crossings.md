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

Written on 2026-12-24, from the sources of commit c7eff4d, unchanged when the report was written.

| Case | Conditions |
|---|---|
| ss_high_cold | ss, 1.32 V, -40 C, res and cap wcs |
| ff_low_hot | ff, 1.08 V, 85 C, res and cap bcs |
| ss_low_cold_fast_passives | ss, 1.08 V, -40 C, res and cap bcs |
| ff_high_cold_slow_passives | ff, 1.32 V, -40 C, res and cap wcs |

## ss_high_cold

### tank

```
tank ss_high_cold: zdrain_ohm=491.78, f_low=9.4274e+08, f_high=9.9866e+08, ztrans_ohm=488.34, f_ghz=0.97029, mode_q=17.352
row tank_drain_impedance, missed on the schematic: 491.7755 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 17.35218 (at least 17, at most 21)
```

### stability

```
stability ss_high_cold: cm_loop_gain=0.05167, cm_crossing_ghz=4.574, dm_loop_gain=2.734, dm_crossing_ghz=0.9501
row common_mode_stability, met on the schematic: 0.05167 (at most 0.5)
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
oscillator ss_high_cold: freq_ghz=0.95316, tank_amplitude_v=0.7268, vdg_peak_v=1.321, vdg_running_v=1.034, trim_switch_stress_v=1.322, tail_v=0.478, nbias_ripple_mv=24.11, copy_ripple_mv=1.105
row frequency, met on the schematic: 0.95316 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.7268 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
row drain_gate_running, met on the schematic: 1.034 V (at most 1.5)
row trim_switch_stress, met on the schematic: 0.9733 V (at most 1.5) at ss_high_cold trim_code=0
row drain_gate_running_code0, met on the schematic: 1.212 V (at most 1.5) at ss_high_cold trim_code=0
oscillator ss_high_cold trim_code=0: freq_ghz=1.043, tank_amplitude_v=0.9105, vdg_peak_v=1.321, vdg_running_v=1.212, trim_switch_stress_v=0.9733, tail_v=0.5248, nbias_ripple_mv=30.77, copy_ripple_mv=1.253
```

### macro

```
macro ss_high_cold: enable_to_clock_ns=134.2, startup_90_ns=44.9, duty_pct=49.94, divide_ratio=4, power_mw=2.294, tail_settle_ns=8.227, vb_settle_ns=24.72
row enable_to_clock, met on the schematic: 134.2 ns (at most 300)
row duty_cycle, met on the schematic: 49.94 % (at least 45, at most 55)
row active_power, met on the schematic: 2.294 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 44.9 ns (at most 60)
```


## ff_low_hot

### tank

```
tank ff_low_hot: zdrain_ohm=585.4, f_low=1.0367e+09, f_high=1.0932e+09, ztrans_ohm=581.95, f_ghz=1.0645, mode_q=18.843
row tank_drain_impedance, met on the schematic: 585.3959 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 18.84296 (at least 17, at most 21)
```

### stability

```
stability ff_low_hot: cm_loop_gain=0.05472, cm_crossing_ghz=4.947, dm_loop_gain=2.706, dm_crossing_ghz=1.039
row common_mode_stability, met on the schematic: 0.05472 (at most 0.5)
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
oscillator ff_low_hot: freq_ghz=1.0417, tank_amplitude_v=0.8953, vdg_peak_v=1.162, vdg_running_v=1.151, trim_switch_stress_v=1.082, tail_v=0.4694, nbias_ripple_mv=23.82, copy_ripple_mv=1.298
row frequency, met on the schematic: 1.0417 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8953 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.162 V (at most 1.5)
row drain_gate_running, met on the schematic: 1.151 V (at most 1.5)
row trim_switch_stress, met on the schematic: 0.8548 V (at most 1.5) at ff_low_hot trim_code=0
row drain_gate_running_code0, met on the schematic: 1.322 V (at most 1.5) at ff_low_hot trim_code=0
oscillator ff_low_hot trim_code=0: freq_ghz=1.1287, tank_amplitude_v=1.056, vdg_peak_v=1.322, vdg_running_v=1.322, trim_switch_stress_v=0.8548, tail_v=0.4746, nbias_ripple_mv=23.97, copy_ripple_mv=1.04
```

### macro

```
macro ff_low_hot: enable_to_clock_ns=101.7, startup_90_ns=38.16, duty_pct=50.27, divide_ratio=4, power_mw=1.951, tail_settle_ns=7.78, vb_settle_ns=17.9
row enable_to_clock, met on the schematic: 101.7 ns (at most 300)
row duty_cycle, met on the schematic: 50.27 % (at least 45, at most 55)
row active_power, met on the schematic: 1.951 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 38.16 ns (at most 60)
```


## ss_low_cold_fast_passives

### tank

```
tank ss_low_cold_fast_passives: zdrain_ohm=585.91, f_low=1.0368e+09, f_high=1.0933e+09, ztrans_ohm=582.48, f_ghz=1.0647, mode_q=18.856
row tank_drain_impedance, met on the schematic: 585.9132 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 18.85621 (at least 17, at most 21)
```

### stability

```
stability ss_low_cold_fast_passives: cm_loop_gain=0.07821, cm_crossing_ghz=4.867, dm_loop_gain=3.02, dm_crossing_ghz=1.039
row common_mode_stability, met on the schematic: 0.07821 (at most 0.5)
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
oscillator ss_low_cold_fast_passives: freq_ghz=1.0433, tank_amplitude_v=0.8099, vdg_peak_v=1.081, vdg_running_v=1.067, trim_switch_stress_v=1.082, tail_v=0.3284, nbias_ripple_mv=28.66, copy_ripple_mv=1.596
row frequency, met on the schematic: 1.0433 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8099 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
row drain_gate_running, met on the schematic: 1.067 V (at most 1.5)
row trim_switch_stress, met on the schematic: 0.8297 V (at most 1.5) at ss_low_cold_fast_passives trim_code=0
row drain_gate_running_code0, met on the schematic: 1.25 V (at most 1.5) at ss_low_cold_fast_passives trim_code=0
oscillator ss_low_cold_fast_passives trim_code=0: freq_ghz=1.1313, tank_amplitude_v=0.9947, vdg_peak_v=1.259, vdg_running_v=1.25, trim_switch_stress_v=0.8297, tail_v=0.3686, nbias_ripple_mv=33.23, copy_ripple_mv=1.693
```

### macro

```
macro ss_low_cold_fast_passives: enable_to_clock_ns=117.3, startup_90_ns=42.93, duty_pct=49.72, divide_ratio=4, power_mw=1.711, tail_settle_ns=7.864, vb_settle_ns=18.36
row enable_to_clock, met on the schematic: 117.3 ns (at most 300)
row duty_cycle, met on the schematic: 49.72 % (at least 45, at most 55)
row active_power, met on the schematic: 1.711 mW (at most 7)
row function_typical, met on the schematic: 4 (at least 3.99, at most 4.01)
row function, met on the schematic: 4 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 42.93 ns (at most 60)
```


## ff_high_cold_slow_passives

### tank

```
tank ff_high_cold_slow_passives: zdrain_ohm=492.14, f_low=9.4307e+08, f_high=9.9898e+08, ztrans_ohm=488.7, f_ghz=0.97062, mode_q=17.359
row tank_drain_impedance, missed on the schematic: 492.1386 ohm (at least 500, at most 660)
row tank_mode_q, met on the schematic: 17.35915 (at least 17, at most 21)
```

### stability

```
stability ff_high_cold_slow_passives: cm_loop_gain=0.05187, cm_crossing_ghz=4.548, dm_loop_gain=2.755, dm_crossing_ghz=0.9499
row common_mode_stability, met on the schematic: 0.05187 (at most 0.5)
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
oscillator ff_high_cold_slow_passives: freq_ghz=0.95296, tank_amplitude_v=0.8017, vdg_peak_v=1.321, vdg_running_v=1.101, trim_switch_stress_v=1.322, tail_v=0.5864, nbias_ripple_mv=25.61, copy_ripple_mv=1.099
row frequency, met on the schematic: 0.95296 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8017 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
row drain_gate_running, met on the schematic: 1.101 V (at most 1.5)
row trim_switch_stress, met on the schematic: 1.009 V (at most 1.5) at ff_high_cold_slow_passives trim_code=0
row drain_gate_running_code0, met on the schematic: 1.285 V (at most 1.5) at ff_high_cold_slow_passives trim_code=0
oscillator ff_high_cold_slow_passives trim_code=0: freq_ghz=1.0428, tank_amplitude_v=0.9868, vdg_peak_v=1.321, vdg_running_v=1.285, trim_switch_stress_v=1.009, tail_v=0.6238, nbias_ripple_mv=29.64, copy_ripple_mv=1.147
```

### macro

```
macro ff_high_cold_slow_passives: enable_to_clock_ns=118.3, startup_90_ns=41.23, duty_pct=50.1, divide_ratio=4, power_mw=2.504, tail_settle_ns=7.493, vb_settle_ns=24.12
row enable_to_clock, met on the schematic: 118.3 ns (at most 300)
row duty_cycle, met on the schematic: 50.1 % (at least 45, at most 55)
row active_power, met on the schematic: 2.504 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 41.23 ns (at most 60)
```
