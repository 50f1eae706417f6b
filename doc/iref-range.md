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

Written on 2026-12-24.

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
stability tt: cm_loop_gain=8.08e-05, cm_crossing_ghz=23.6, dm_loop_gain=2.395, dm_crossing_ghz=0.9968
row common_mode_stability, met on the schematic: 8.08e-05 (at most 0.5)
```

### oscillator

```
oscillator tt: freq_ghz=0.99778, tank_amplitude_v=0.677, vdg_peak_v=1.201, tail_v=0.4677, nbias_ripple_mv=21.02, copy_ripple_mv=1.064
row frequency, met on the schematic: 0.99778 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.677 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.201 V (at most 1.5)
```

### macro

```
macro tt: enable_to_clock_ns=120.2, startup_90_ns=46.36, duty_pct=49.98, divide_ratio=4, power_mw=1.771, tail_settle_ns=9.226, vb_settle_ns=16.14
row enable_to_clock, met on the schematic: 120.2 ns (at most 300)
row duty_cycle, met on the schematic: 49.98 % (at least 45, at most 55)
row active_power, met on the schematic: 1.771 mW (at most 7)
row function_typical, met on the schematic: 4 (at least 3.99, at most 4.01)
row function, met on the schematic: 4 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 46.36 ns (at most 60)
```

### powerdown

```
powerdown tt: idd_ua=0.00623
row powerdown_current, met on the schematic: 0.00623 uA (at most 2)
```


## 40/slow_cold

### stability

```
stability slow_cold: cm_loop_gain=7.927e-05, cm_crossing_ghz=18.56, dm_loop_gain=2.308, dm_crossing_ghz=0.9518
row common_mode_stability, met on the schematic: 7.927e-05 (at most 0.5)
```

### oscillator

```
oscillator slow_cold: freq_ghz=0.95281, tank_amplitude_v=0.5328, vdg_peak_v=1.081, tail_v=0.2815, nbias_ripple_mv=17.61, copy_ripple_mv=0.8263
row frequency, met on the schematic: 0.95281 GHz (at least 0.85, at most 1.15)
row tank_amplitude, missed on the schematic: 0.5328 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_cold: enable_to_clock_ns=144.1, startup_90_ns=54.31, duty_pct=49.73, divide_ratio=4, power_mw=1.356, tail_settle_ns=9.643, vb_settle_ns=19.51
row enable_to_clock, met on the schematic: 144.1 ns (at most 300)
row duty_cycle, met on the schematic: 49.73 % (at least 45, at most 55)
row active_power, met on the schematic: 1.356 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 54.31 ns (at most 60)
```

### powerdown

```
powerdown slow_cold: the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_cold/powerdown/spec/powerdown/slow_cold/post.log
row powerdown_current, not measured: 1 of 1 runs gave no value: at slow_cold, the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_cold/powerdown/spec/powerdown/slow_cold/post.log
```


## 40/slow_hot

### stability

```
stability slow_hot: cm_loop_gain=0.0001091, cm_crossing_ghz=0.9184, dm_loop_gain=2.036, dm_crossing_ghz=0.952
row common_mode_stability, met on the schematic: 0.0001091 (at most 0.5)
```

### oscillator

```
oscillator slow_hot: freq_ghz=0.95241, tank_amplitude_v=0.5512, vdg_peak_v=1.081, tail_v=0.3305, nbias_ripple_mv=17.19, copy_ripple_mv=0.7948
row frequency, met on the schematic: 0.95241 GHz (at least 0.85, at most 1.15)
row tank_amplitude, missed on the schematic: 0.5512 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_hot: enable_to_clock_ns=135.7, startup_90_ns=59.58, duty_pct=49.92, divide_ratio=4, power_mw=1.424, tail_settle_ns=11.03, vb_settle_ns=20.01
row enable_to_clock, met on the schematic: 135.7 ns (at most 300)
row duty_cycle, met on the schematic: 49.92 % (at least 45, at most 55)
row active_power, met on the schematic: 1.424 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 59.58 ns (at most 60)
```

### powerdown

```
powerdown slow_hot: the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_hot/powerdown/spec/powerdown/slow_hot/post.log
row powerdown_current, not measured: 1 of 1 runs gave no value: at slow_hot, the post of bench powerdown exited with 1: powerdown: no value, 0 EN falling edges, one expected; see build/iref/40/slow_hot/powerdown/spec/powerdown/slow_hot/post.log
```


## 40/fast_cold

### stability

```
stability fast_cold: cm_loop_gain=0.009752, cm_crossing_ghz=2.095, dm_loop_gain=2.987, dm_crossing_ghz=1.048
row common_mode_stability, met on the schematic: 0.009752 (at most 0.5)
```

### oscillator

```
oscillator fast_cold: freq_ghz=1.0501, tank_amplitude_v=0.8332, vdg_peak_v=1.321, tail_v=0.6086, nbias_ripple_mv=25.74, copy_ripple_mv=1.529
row frequency, met on the schematic: 1.0501 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8332 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
```

### macro

```
macro fast_cold: enable_to_clock_ns=111.2, startup_90_ns=38.35, duty_pct=50.11, divide_ratio=4, power_mw=2.162, tail_settle_ns=7.66, vb_settle_ns=12.96
row enable_to_clock, met on the schematic: 111.2 ns (at most 300)
row duty_cycle, met on the schematic: 50.11 % (at least 45, at most 55)
row active_power, met on the schematic: 2.162 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 38.35 ns (at most 60)
```

### powerdown

```
powerdown fast_cold: idd_ua=0.007056
row powerdown_current, met on the schematic: 0.007056 uA (at most 2)
```


## 40/fast_hot

### stability

```
stability fast_hot: cm_loop_gain=0.006639, cm_crossing_ghz=2.119, dm_loop_gain=2.611, dm_crossing_ghz=1.049
row common_mode_stability, met on the schematic: 0.006639 (at most 0.5)
```

### oscillator

```
oscillator fast_hot: freq_ghz=1.0495, tank_amplitude_v=0.8232, vdg_peak_v=1.321, tail_v=0.6521, nbias_ripple_mv=23.18, copy_ripple_mv=1.344
row frequency, met on the schematic: 1.0495 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8232 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.321 V (at most 1.5)
```

### macro

```
macro fast_hot: enable_to_clock_ns=106.5, startup_90_ns=39.78, duty_pct=50.26, divide_ratio=4, power_mw=2.204, tail_settle_ns=8.447, vb_settle_ns=13.14
row enable_to_clock, met on the schematic: 106.5 ns (at most 300)
row duty_cycle, met on the schematic: 50.26 % (at least 45, at most 55)
row active_power, met on the schematic: 2.204 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 39.78 ns (at most 60)
```

### powerdown

```
powerdown fast_hot: idd_ua=0.3628
row powerdown_current, met on the schematic: 0.3628 uA (at most 2)
```


## 60/tt

### stability

```
stability tt: cm_loop_gain=0.007989, cm_crossing_ghz=2, dm_loop_gain=3.011, dm_crossing_ghz=0.9964
row common_mode_stability, met on the schematic: 0.007989 (at most 0.5)
```

### oscillator

```
oscillator tt: freq_ghz=0.99755, tank_amplitude_v=0.9985, vdg_peak_v=1.24, tail_v=0.4927, nbias_ripple_mv=27.84, copy_ripple_mv=1.335
row frequency, met on the schematic: 0.99755 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.9985 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.24 V (at most 1.5)
```

### macro

```
macro tt: enable_to_clock_ns=108.1, startup_90_ns=36.81, duty_pct=49.97, divide_ratio=4, power_mw=2.425, tail_settle_ns=7.323, vb_settle_ns=16.15
row enable_to_clock, met on the schematic: 108.1 ns (at most 300)
row duty_cycle, met on the schematic: 49.97 % (at least 45, at most 55)
row active_power, met on the schematic: 2.425 mW (at most 7)
row function_typical, met on the schematic: 4.00001 (at least 3.99, at most 4.01)
row function, met on the schematic: 4.00001 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 36.81 ns (at most 60)
```

### powerdown

```
powerdown tt: idd_ua=0.006279
row powerdown_current, met on the schematic: 0.006279 uA (at most 2)
```


## 60/slow_cold

### stability

```
stability slow_cold: cm_loop_gain=0.0098, cm_crossing_ghz=1.91, dm_loop_gain=2.913, dm_crossing_ghz=0.9515
row common_mode_stability, met on the schematic: 0.0098 (at most 0.5)
```

### oscillator

```
oscillator slow_cold: freq_ghz=0.95323, tank_amplitude_v=0.8221, vdg_peak_v=1.081, tail_v=0.3198, nbias_ripple_mv=28.21, copy_ripple_mv=1.242
row frequency, met on the schematic: 0.95323 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8221 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_cold: enable_to_clock_ns=127.1, startup_90_ns=45.9, duty_pct=49.73, divide_ratio=4, power_mw=1.896, tail_settle_ns=7.81, vb_settle_ns=19.53
row enable_to_clock, met on the schematic: 127.1 ns (at most 300)
row duty_cycle, met on the schematic: 49.73 % (at least 45, at most 55)
row active_power, met on the schematic: 1.896 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 45.9 ns (at most 60)
```

### powerdown

```
powerdown slow_cold: idd_ua=0.001071
row powerdown_current, not measured: idd_ua is 0.001071 against at most 2 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["idd_ua"]
```


## 60/slow_hot

### stability

```
stability slow_hot: cm_loop_gain=6.377e-05, cm_crossing_ghz=27.17, dm_loop_gain=2.501, dm_crossing_ghz=0.9517
row common_mode_stability, met on the schematic: 6.377e-05 (at most 0.5)
```

### oscillator

```
oscillator slow_hot: freq_ghz=0.95268, tank_amplitude_v=0.8214, vdg_peak_v=1.081, tail_v=0.3575, nbias_ripple_mv=27.02, copy_ripple_mv=1.153
row frequency, met on the schematic: 0.95268 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 0.8214 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.081 V (at most 1.5)
```

### macro

```
macro slow_hot: enable_to_clock_ns=117.7, startup_90_ns=48.54, duty_pct=49.92, divide_ratio=4, power_mw=1.939, tail_settle_ns=8.993, vb_settle_ns=20.02
row enable_to_clock, met on the schematic: 117.7 ns (at most 300)
row duty_cycle, met on the schematic: 49.92 % (at least 45, at most 55)
row active_power, met on the schematic: 1.939 mW (at most 7)
row function_typical, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99999 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 48.54 ns (at most 60)
```

### powerdown

```
powerdown slow_hot: idd_ua=0.007795
row powerdown_current, met on the schematic: 0.007795 uA (at most 2)
```


## 60/fast_cold

### stability

```
stability fast_cold: cm_loop_gain=0.0117, cm_crossing_ghz=2.095, dm_loop_gain=3.752, dm_crossing_ghz=1.048
row common_mode_stability, met on the schematic: 0.0117 (at most 0.5)
```

### oscillator

```
oscillator fast_cold: freq_ghz=1.0488, tank_amplitude_v=1.179, vdg_peak_v=1.472, tail_v=0.6102, nbias_ripple_mv=29.6, copy_ripple_mv=1.412
row frequency, met on the schematic: 1.0488 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 1.179 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.472 V (at most 1.5)
```

### macro

```
macro fast_cold: enable_to_clock_ns=101.7, startup_90_ns=29.76, duty_pct=50.11, divide_ratio=4, power_mw=2.919, tail_settle_ns=6.085, vb_settle_ns=12.95
row enable_to_clock, met on the schematic: 101.7 ns (at most 300)
row duty_cycle, met on the schematic: 50.11 % (at least 45, at most 55)
row active_power, met on the schematic: 2.919 mW (at most 7)
row function_typical, met on the schematic: 3.99997 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99997 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 29.76 ns (at most 60)
```

### powerdown

```
powerdown fast_cold: idd_ua=0.007036
row powerdown_current, met on the schematic: 0.007036 uA (at most 2)
```


## 60/fast_hot

### stability

```
stability fast_hot: cm_loop_gain=0.007817, cm_crossing_ghz=2.119, dm_loop_gain=3.203, dm_crossing_ghz=1.048
row common_mode_stability, met on the schematic: 0.007817 (at most 0.5)
```

### oscillator

```
oscillator fast_hot: freq_ghz=1.0481, tank_amplitude_v=1.16, vdg_peak_v=1.453, tail_v=0.6415, nbias_ripple_mv=25.83, copy_ripple_mv=1.178
row frequency, met on the schematic: 1.0481 GHz (at least 0.85, at most 1.15)
row tank_amplitude, met on the schematic: 1.16 V (at least 0.6)
row drain_gate_peak, met on the schematic: 1.453 V (at most 1.5)
```

### macro

```
macro fast_hot: enable_to_clock_ns=99.86, startup_90_ns=31.68, duty_pct=50.27, divide_ratio=4, power_mw=2.948, tail_settle_ns=7.006, vb_settle_ns=13.15
row enable_to_clock, met on the schematic: 99.86 ns (at most 300)
row duty_cycle, met on the schematic: 50.27 % (at least 45, at most 55)
row active_power, met on the schematic: 2.948 mW (at most 7)
row function_typical, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row function, met on the schematic: 3.99998 (at least 3.99, at most 4.01)
row startup_90, met on the schematic: 31.68 ns (at most 60)
```

### powerdown

```
powerdown fast_hot: idd_ua=0.3621
row powerdown_current, met on the schematic: 0.3621 uA (at most 2)
```
