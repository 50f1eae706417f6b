# Broken TOML, which must be refused
f0_hz = 1.0e9
R_T_ohm 2000.0
L_T_h = 16.9e-9
drain_noise_points = [[1.0e4, 1.1e-21], [1.0e9
