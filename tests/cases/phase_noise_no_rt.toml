# Tank resistance left out, which must be refused
f0_hz = 1.0e9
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
drain_noise_points = [[1.0e4, 1.1e-21], [1.0e9, 1.0001e-22]]
