# The regulated tail part and the amplitude loop by hand, on the tank and pair of the unequal thermal case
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

# start-up transconductance, R on
g_m1_start_s = 12.0e-3
# excess gain at start: 12.0e-3 * 1500 * 0.4 * 0.6 = 4.32, in steady state 10.0e-3 * 1500 * 0.24 = 3.6

regulated_noise_2f0_a2_hz = 1.0e-22
regulated_noise_1mhz_a2_hz = 4.0e-22
loop_input_noise_1mhz_v2_hz = 1.0e-14
loop_gain_a_v = 1.0e-3
loop_crossover_hz = 2.0e6
pushing_hz_a = 2.0e9

# 1 MHz
# dw^2 = (2 pi 1e6)^2 = 3.947842e13, 4 V_tank^2 C_p^2 dw^2 = 4 * 0.64 * 4.0e-24 * 3.947842e13 = 4.042590e-10
# near 2 f0: 1.0e-22 / pi^2 = 1.013212e-23, / 4.042590e-10 = 2.506342e-14
# at the offset: the loop leaves 1e12 / (1e12 + 4e12) = 0.2 of 4.0e-22, so 8.0e-23 A^2/Hz
# pushing: (2.0e9)^2 * 8.0e-23 / (2 * 1e12) = 4.0e18 * 8.0e-23 / 2.0e12 = 1.6e-16
# regulated = 2.506342e-14 + 1.6e-16 = 2.522342e-14, 10 log10 = -135.9818 dBc/Hz
# loop current: 1.0e-14 * (1.0e-3)^2 * 4e12 / (1e12 + 4e12) = 8.0e-21 A^2/Hz
# loop = 4.0e18 * 8.0e-21 / 2.0e12 = 1.6e-14, 10 log10 = -137.9588 dBc/Hz

# 4 MHz, the 1 MHz PSDs moved as 1/f
# dw^2 = 6.316547e14, 4 V_tank^2 C_p^2 dw^2 = 6.468144e-9, near 2 f0: 1.013212e-23 / 6.468144e-9 = 1.566464e-15
# offset: 4.0e-22 / 4 = 1.0e-22, the loop leaves 16e12 / (16e12 + 4e12) = 0.8, so 8.0e-23
# pushing: 4.0e18 * 8.0e-23 / (2 * 16e12) = 1.0e-17
# regulated = 1.566464e-15 + 1.0e-17 = 1.576464e-15, 10 log10 = -148.0232 dBc/Hz
# loop current: 1.0e-14 / 4 * 1.0e-6 * 4e12 / (16e12 + 4e12) = 5.0e-22
# loop = 4.0e18 * 5.0e-22 / 3.2e13 = 6.25e-17, 10 log10 = -162.0412 dBc/Hz

[expected]
offsets_hz = [1.0e6, 4.0e6]
pn_regulated_dbc = [-135.9818, -148.0232]
pn_loop_dbc = [-137.9588, -162.0412]
excess_gain_start = 4.32
excess_gain_steady = 3.6
