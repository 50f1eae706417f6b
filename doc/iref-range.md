# IREF range

This file is written by design/sim_report.py from the logs of `make -j6 iref-range`,
which runs `signoff sim design/iref_range.toml -D iref=N BENCH --corner CORNER --samples 0` for each
bench and case below. The benches of the binding rows run at every locked corner with the bench's IREF source set to 40 uA and to 60 uA instead of 50 uA.

The core is simulated from its extracted layout and the other blocks from their
schematics. Each section copies what the run printed: its figures, and each row
that the bench feeds, judged at that corner. A run that printed no row line, or a
row missed or not measured, is shown as printed. signoff sim words a row "on the
schematic" whenever any block is a schematic; the core's netlist in each run
folder is its extraction (netlists/core.spice).

Written on 2026-12-24, from the sources of commit c7eff4d, unchanged when the report was written.

| Case | Conditions |
|---|---|
| 40/tt | IREF 40 uA, tt |
| 40/slow_cold | IREF 40 uA, slow_cold |
| 40/slow_hot | IREF 40 uA, slow_hot |
| 40/fast_cold | IREF 40 uA, fast_cold |
| 40/fast_hot | IREF 40 uA, fast_hot |
| 60/tt | IREF 60 uA, tt |
| 60/slow_cold | IREF 60 uA, slow_cold |
| 60/slow_hot | IREF 60 uA, slow_hot |
| 60/fast_cold | IREF 60 uA, fast_cold |
| 60/fast_hot | IREF 60 uA, fast_hot |

## 40/tt

### stability

```
stability tt: cm_loop_gain=0.04822, cm_crossing_ghz=4.762, dm_loop_gain=2.358, dm_crossing_ghz=0.9918
row common_mode_stability, met on the schematic: 0.04822 (at most 0.5)
```

### oscillator

```
oscillator tt: freq_ghz=0.99447, tank_amplitude_v=0.6459, vdg_peak_v=1.201, vdg_running_v=0.9284, trim_switch_stress_v=1.201, tail_v=0.4601, nbias_ripple_mv=20.48, copy_ripple_mv=1.009
row frequency, met on the schematic: 0.99447 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.6459 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.201 V (at most 1.5)
```

### macro

```
macro tt: enable_to_clock_ns=121.7, startup_90_ns=48.05, duty_pct=49.98, divide_ratio=4, power_mw=1.795, tail_settle_ns=9.274, vb_settle_ns=21.26
row enable_to_clock, met on the schematic: 121.7 ns (at most 300)
row duty_cycle, met on the schematic: 49.98 % (at least 45, at most 55)
row active_power, met on the schematic: 1.795 mW (at most 7)
row function_typical, met on the schematic: 4 (at least 3.99, at most 4.01)
row function, met on the schematic: 4 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 48.05 ns (at most 60)
```

### powerdown

```
powerdown tt: idd_ua=0.07147
row powerdown_current, met on the schematic: 0.07147 uA (at most 2)
```


## 40/slow_cold

### stability

```
stability slow_cold: cm_loop_gain=0.05158, cm_crossing_ghz=4.553, dm_loop_gain=2.241, dm_crossing_ghz=0.9498
row common_mode_stability, met on the schematic: 0.05158 (at most 0.5)
```

### oscillator

```
oscillator slow_cold: freq_ghz=0.95229, tank_amplitude_v=0.506, vdg_peak_v=1.081, vdg_running_v=0.7664, trim_switch_stress_v=1.081, tail_v=0.2738, nbias_ripple_mv=16.91, copy_ripple_mv=0.7696
row frequency, met on the schematic: 0.95229 GHz (at least 0.85, at most 1.15)
row tank_amplitude, missed on the schematic: 0.506 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_cold: enable_to_clock_ns=144.2, startup_90_ns=60.15, duty_pct=49.73, divide_ratio=4, power_mw=1.373, tail_settle_ns=9.831, vb_settle_ns=25.55
row enable_to_clock, met on the schematic: 144.2 ns (at most 300)
row duty_cycle, met on the schematic: 49.73 % (at least 45, at most 55)
row active_power, met on the schematic: 1.373 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, missed on the schematic: 60.15 ns (at most 60)
```

### powerdown

```
powerdown slow_cold: the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_cold/powerdown/spec/powerdown/slow_cold/post.log
row powerdown_current, not measured: 1 of 1 runs gave no value: at slow_cold, the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_cold/powerdown/spec/powerdown/slow_cold/post.log
```


## 40/slow_hot

### stability

```
stability slow_hot: cm_loop_gain=0.04544, cm_crossing_ghz=4.591, dm_loop_gain=1.972, dm_crossing_ghz=0.9499
row common_mode_stability, met on the schematic: 0.04544 (at most 0.5)
```

### oscillator

```
oscillator slow_hot: freq_ghz=0.95181, tank_amplitude_v=0.523, vdg_peak_v=1.081, vdg_running_v=0.7861, trim_switch_stress_v=1.081, tail_v=0.3229, nbias_ripple_mv=16.52, copy_ripple_mv=0.748
row frequency, met on the schematic: 0.95181 GHz (at least 0.85, at most 1.15)
row tank_amplitude, missed on the schematic: 0.523 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_hot: enable_to_clock_ns=140, startup_90_ns=64.39, duty_pct=49.92, divide_ratio=4, power_mw=1.441, tail_settle_ns=11.14, vb_settle_ns=26.2
row enable_to_clock, met on the schematic: 140 ns (at most 300)
row duty_cycle, met on the schematic: 49.92 % (at least 45, at most 55)
row active_power, met on the schematic: 1.441 mW (at most 7)
row function_typical, met on the schematic: 4 (at least 3.99, at most 4.01)
row function, met on the schematic: 4 (at least 3.99, at most 4.01)
row startup_90, missed on the schematic: 64.39 ns (at most 60)
```

### powerdown

```
powerdown slow_hot: the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_hot/powerdown/spec/powerdown/slow_hot/post.log
row powerdown_current, not measured: 1 of 1 runs gave no value: at slow_hot, the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_hot/powerdown/spec/powerdown/slow_hot/post.log
```


## 40/fast_cold

### stability

```
stability fast_cold: cm_loop_gain=0.05897, cm_crossing_ghz=4.915, dm_loop_gain=2.836, dm_crossing_ghz=1.04
row common_mode_stability, met on the schematic: 0.05897 (at most 0.5)
```

### oscillator

```
oscillator fast_cold: freq_ghz=1.0434, tank_amplitude_v=0.7944, vdg_peak_v=1.321, vdg_running_v=1.095, trim_switch_stress_v=1.322, tail_v=0.6012, nbias_ripple_mv=25.76, copy_ripple_mv=1.466
row frequency, met on the schematic: 1.0434 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.7944 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
```

### macro

```
macro fast_cold: enable_to_clock_ns=110, startup_90_ns=39.1, duty_pct=50.11, divide_ratio=4, power_mw=2.196, tail_settle_ns=7.745, vb_settle_ns=17.12
row enable_to_clock, met on the schematic: 110 ns (at most 300)
row duty_cycle, met on the schematic: 50.11 % (at least 45, at most 55)
row active_power, met on the schematic: 2.196 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 39.1 ns (at most 60)
```

### powerdown

```
powerdown fast_cold: idd_ua=0.3035
row powerdown_current, met on the schematic: 0.3035 uA (at most 2)
```


## 40/fast_hot

### stability

```
stability fast_hot: cm_loop_gain=0.04863, cm_crossing_ghz=4.975, dm_loop_gain=2.469, dm_crossing_ghz=1.04
row common_mode_stability, met on the schematic: 0.04863 (at most 0.5)
```

### oscillator

```
oscillator fast_hot: freq_ghz=1.0427, tank_amplitude_v=0.7839, vdg_peak_v=1.32, vdg_running_v=1.09, trim_switch_stress_v=1.321, tail_v=0.6462, nbias_ripple_mv=23.65, copy_ripple_mv=1.338
row frequency, met on the schematic: 1.0427 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.7839 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.32 V (at most 1.5)
```

### macro

```
macro fast_hot: enable_to_clock_ns=108.2, startup_90_ns=40.56, duty_pct=50.26, divide_ratio=4, power_mw=2.239, tail_settle_ns=8.48, vb_settle_ns=17.52
row enable_to_clock, met on the schematic: 108.2 ns (at most 300)
row duty_cycle, met on the schematic: 50.26 % (at least 45, at most 55)
row active_power, met on the schematic: 2.239 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 40.56 ns (at most 60)
```

### powerdown

```
powerdown fast_hot: idd_ua=1.079
row powerdown_current, met on the schematic: 1.079 uA (at most 2)
```


## 60/tt

### stability

```
stability tt: cm_loop_gain=0.05678, cm_crossing_ghz=4.736, dm_loop_gain=2.974, dm_crossing_ghz=0.9914
row common_mode_stability, met on the schematic: 0.05678 (at most 0.5)
```

### oscillator

```
oscillator tt: freq_ghz=0.99457, tank_amplitude_v=0.9661, vdg_peak_v=1.248, vdg_running_v=1.246, trim_switch_stress_v=1.203, tail_v=0.494, nbias_ripple_mv=29.01, copy_ripple_mv=1.398
row frequency, met on the schematic: 0.99457 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.9661 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.248 V (at most 1.5)
```

### macro

```
macro tt: enable_to_clock_ns=109.5, startup_90_ns=38.98, duty_pct=49.97, divide_ratio=4, power_mw=2.454, tail_settle_ns=7.422, vb_settle_ns=21.24
row enable_to_clock, met on the schematic: 109.5 ns (at most 300)
row duty_cycle, met on the schematic: 49.97 % (at least 45, at most 55)
row active_power, met on the schematic: 2.454 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 38.98 ns (at most 60)
```

### powerdown

```
powerdown tt: idd_ua=0.07153
row powerdown_current, met on the schematic: 0.07153 uA (at most 2)
```


## 60/slow_cold

### stability

```
stability slow_cold: cm_loop_gain=0.07805, cm_crossing_ghz=4.474, dm_loop_gain=2.833, dm_crossing_ghz=0.9495
row common_mode_stability, met on the schematic: 0.07805 (at most 0.5)
```

### oscillator

```
oscillator slow_cold: freq_ghz=0.95276, tank_amplitude_v=0.783, vdg_peak_v=1.081, vdg_running_v=1.038, trim_switch_stress_v=1.083, tail_v=0.3103, nbias_ripple_mv=27.87, copy_ripple_mv=1.167
row frequency, met on the schematic: 0.95276 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.783 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_cold: enable_to_clock_ns=126.1, startup_90_ns=51.2, duty_pct=49.73, divide_ratio=4, power_mw=1.912, tail_settle_ns=7.98, vb_settle_ns=25.54
row enable_to_clock, met on the schematic: 126.1 ns (at most 300)
row duty_cycle, met on the schematic: 49.73 % (at least 45, at most 55)
row active_power, met on the schematic: 1.912 mW (at most 7)
row function_typical, met on the schematic: 4.00002 (at least 3.99, at most 4.01)
row function, met on the schematic: 4.00002 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 51.2 ns (at most 60)
```

### powerdown

```
powerdown slow_cold: the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/60/slow_cold/powerdown/spec/powerdown/slow_cold/post.log
row powerdown_current, not measured: 1 of 1 runs gave no value: at slow_cold, the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/60/slow_cold/powerdown/spec/powerdown/slow_cold/post.log
```


## 60/slow_hot

### stability

```
stability slow_hot: cm_loop_gain=0.0657, cm_crossing_ghz=4.511, dm_loop_gain=2.427, dm_crossing_ghz=0.9496
row common_mode_stability, met on the schematic: 0.0657 (at most 0.5)
```

### oscillator

```
oscillator slow_hot: freq_ghz=0.95215, tank_amplitude_v=0.7828, vdg_peak_v=1.081, vdg_running_v=1.042, trim_switch_stress_v=1.083, tail_v=0.3494, nbias_ripple_mv=27.11, copy_ripple_mv=1.124
row frequency, met on the schematic: 0.95215 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.7828 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_hot: enable_to_clock_ns=121, startup_90_ns=53.33, duty_pct=49.91, divide_ratio=4, power_mw=1.955, tail_settle_ns=9.164, vb_settle_ns=26.17
row enable_to_clock, met on the schematic: 121 ns (at most 300)
row duty_cycle, met on the schematic: 49.91 % (at least 45, at most 55)
row active_power, met on the schematic: 1.955 mW (at most 7)
row function_typical, met on the schematic: 4.00001 (at least 3.99, at most 4.01)
row function, met on the schematic: 4.00001 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 53.33 ns (at most 60)
```

### powerdown

```
powerdown slow_hot: the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/60/slow_hot/powerdown/spec/powerdown/slow_hot/post.log
row powerdown_current, not measured: 1 of 1 runs gave no value: at slow_hot, the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/60/slow_hot/powerdown/spec/powerdown/slow_hot/post.log
```


## 60/fast_cold

### stability

```
stability fast_cold: cm_loop_gain=0.06829, cm_crossing_ghz=4.898, dm_loop_gain=3.597, dm_crossing_ghz=1.039
row common_mode_stability, met on the schematic: 0.06829 (at most 0.5)
```

### oscillator

```
oscillator fast_cold: freq_ghz=1.0426, tank_amplitude_v=1.146, vdg_peak_v=1.455, vdg_running_v=1.454, trim_switch_stress_v=1.322, tail_v=0.619, nbias_ripple_mv=30.35, copy_ripple_mv=1.557
row frequency, met on the schematic: 1.0426 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 1.146 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.455 V (at most 1.5)
```

### macro

```
macro fast_cold: enable_to_clock_ns=99.47, startup_90_ns=30.93, duty_pct=50.11, divide_ratio=4, power_mw=2.962, tail_settle_ns=6.14, vb_settle_ns=17.08
row enable_to_clock, met on the schematic: 99.47 ns (at most 300)
row duty_cycle, met on the schematic: 50.11 % (at least 45, at most 55)
row active_power, met on the schematic: 2.962 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 30.93 ns (at most 60)
```

### powerdown

```
powerdown fast_cold: idd_ua=0.3035
row powerdown_current, met on the schematic: 0.3035 uA (at most 2)
```


## 60/fast_hot

### stability

```
stability fast_hot: cm_loop_gain=0.05495, cm_crossing_ghz=4.958, dm_loop_gain=3.057, dm_crossing_ghz=1.039
row common_mode_stability, met on the schematic: 0.05495 (at most 0.5)
```

### oscillator

```
oscillator fast_hot: freq_ghz=1.0417, tank_amplitude_v=1.118, vdg_peak_v=1.448, vdg_running_v=1.433, trim_switch_stress_v=1.322, tail_v=0.648, nbias_ripple_mv=26.43, copy_ripple_mv=1.321
row frequency, met on the schematic: 1.0417 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 1.118 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.448 V (at most 1.5)
```

### macro

```
macro fast_hot: enable_to_clock_ns=101.5, startup_90_ns=32.39, duty_pct=50.27, divide_ratio=4, power_mw=2.989, tail_settle_ns=7.029, vb_settle_ns=17.5
row enable_to_clock, met on the schematic: 101.5 ns (at most 300)
row duty_cycle, met on the schematic: 50.27 % (at least 45, at most 55)
row active_power, met on the schematic: 2.989 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 32.39 ns (at most 60)
```

### powerdown

```
powerdown fast_hot: idd_ua=1.078
row powerdown_current, met on the schematic: 1.078 uA (at most 2)
```
