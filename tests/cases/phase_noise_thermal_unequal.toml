# Equation 21 by hand, n = 0.4 at 85 C
f0_hz = 0.9e9
R_T_ohm = 1500.0
L_T_h = 15.6e-9
C_p_f = 2.0e-12
n = 0.4
V_tank_v = 0.8
g_m1_s = 10.0e-3
i_d_a = 0.7e-3
v_ov_v = 0.10
w_m = 16.0e-6
l_m = 0.15e-6
temperature_k = 358.15
tail_noise_2f0_a2_hz = 2.0e-22

# S_i = S_th + A/f with S_th = 2.5e-22 A^2/Hz and A = 5.0e-17 A^2
# 100 kHz: 2.5e-22 + 5.0e-22 = 7.5e-22
# 1 MHz: 2.5e-22 + 5.0e-23 = 3.0e-22
# 2 GHz: 2.5e-22 + 2.5e-26 = 2.50025e-22
drain_noise_points = [[1.0e5, 7.5e-22], [1.0e6, 3.0e-22], [2.0e9, 2.50025e-22]]

# Floor and gamma
# A from 100 kHz = (7.5e-22 - 2.50025e-22) / (1e-5 - 5e-10) = 4.99975e-22 / 9.9995e-6 = 5.0e-17
# A from 1 MHz = (3.0e-22 - 2.50025e-22) / (1e-6 - 5e-10) = 4.9975e-23 / 9.995e-7 = 5.0e-17
# S_th = 2.50025e-22 - 5.0e-17/2e9 = 2.5e-22
# k_B T = 1.380649e-23 * 358.15 = 4.944794e-21 J
# 4 k_B T g_m1 = 4 * 4.944794e-21 * 10.0e-3 = 1.977918e-22
# gamma = 2.5e-22 / 1.977918e-22 = 1.263955

# Numerator
# (1 - n)/n = 0.6/0.4 = 1.5
# 1 + gamma * 1.5 = 1 + 1.895933 = 2.895933
# k_B T * 2.895933 = 4.944794e-21 * 2.895933 = 1.431979e-20

# 100 kHz
# dw = 2 pi 1e5 = 6.283185e5 rad/s, dw^2 = 3.947842e11
# V_tank^2 C_p^2 = 0.64 * 4.0e-24 = 2.56e-24
# 2.56e-24 * 3.947842e11 = 1.010647e-12, times R_T 1500 = 1.515971e-9
# L = 1.431979e-20 / 1.515971e-9 = 9.445954e-12
# 10 log10(9.445954e-12) = 10 * (0.975246 - 12) = -110.2475 dBc/Hz

# 1 MHz
# dw^2 = 3.947842e13, so the denominator is 1.515971e-7
# L = 9.445954e-14, 10 log10 = -130.2475 dBc/Hz

[expected]
offsets_hz = [1.0e5, 1.0e6]
pn_thermal_dbc = [-110.2475, -130.2475]
