# Equation 21 by hand, equal drain and gate tanks at 27 C
f0_hz = 1.0e9
R_T_ohm = 2000.0
L_T_h = 16.9e-9
C_p_f = 1.5e-12
n = 0.5
V_tank_v = 1.0
g_m1_s = 6.0e-3
i_d_a = 0.5e-3
v_ov_v = 0.15
w_m = 20.0e-6
l_m = 0.13e-6
temperature_k = 300.0

# S_i = S_th + A/f with S_th = 1.0e-22 A^2/Hz and A = 1.0e-17 A^2
# 10 kHz: 1.0e-22 + 1.0e-21 = 1.1e-21
# 1 GHz: 1.0e-22 + 1.0e-26 = 1.0001e-22
drain_noise_points = [[1.0e4, 1.1e-21], [1.0e9, 1.0001e-22]]

# Floor and gamma
# A = (1.1e-21 - 1.0001e-22) / (1/1e4 - 1/1e9) = 9.9999e-22 / 9.9999e-5 = 1.0e-17
# S_th = 1.0001e-22 - 1.0e-17/1e9 = 1.0e-22
# k_B T = 1.380649e-23 * 300 = 4.141947e-21 J
# 4 k_B T g_m1 = 4 * 4.141947e-21 * 6.0e-3 = 9.940673e-23
# gamma = 1.0e-22 / 9.940673e-23 = 1.005968

# Numerator
# 1 + gamma (1 - n)/n = 1 + 1.005968 * 1 = 2.005968
# k_B T * 2.005968 = 4.141947e-21 * 2.005968 = 8.308614e-21

# 1 MHz
# dw = 2 pi 1e6 = 6.283185e6 rad/s, dw^2 = 3.947842e13
# V_tank^2 C_p^2 = 1.0 * 2.25e-24 = 2.25e-24
# 2.25e-24 * 3.947842e13 = 8.882644e-11, times R_T 2000 = 1.776529e-7
# L = 8.308614e-21 / 1.776529e-7 = 4.676881e-14
# 10 log10(4.676881e-14) = 10 * (0.669956 - 14) = -133.3004 dBc/Hz

# 10 MHz
# dw^2 = 3.947842e15, so the denominator is 1.776529e-5
# L = 4.676881e-16, 10 log10 = -153.3004 dBc/Hz

[expected]
offsets_hz = [1.0e6, 1.0e7]
pn_thermal_dbc = [-133.3004, -153.3004]
