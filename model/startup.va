// wakeclk start-up: envelope, amplitude and frequency of the tank from the EN edge

`include "constants.vams"
`include "disciplines.vams"

module wakeclk_startup(outp, outn, envelope, regulation, en, vss);
    inout outp, outn, envelope, regulation, en, vss;
    electrical outp, outn, envelope, regulation, en, vss;
    electrical bias_delay, bias, growth, arm, integrator, steering;

    // tank and loop at full bias
    (* type="instance" *) parameter real f0 = 1.0e9 from (0:inf);
    (* type="instance" *) parameter real q = 15.0 from (0:inf);
    (* type="instance" *) parameter real r_t = 1800.0 from (0:inf);
    (* type="instance" *) parameter real n = 0.5 from (0:1);
    (* type="instance" *) parameter real a = 2.8 from (0:inf);

    // bias turning on after EN
    (* type="instance" *) parameter real tau_bias = 5.0e-9 from (0:inf);
    (* type="instance" *) parameter real tau_delay = 1.0e-9 from (0:inf);
    (* type="instance" *) parameter real i_tail = 1.2e-3 from (0:inf);
    (* type="instance" *) parameter real g_out = 0.0 from [0:inf);

    // seed, EN level and limiter shape
    (* type="instance" *) parameter real seed = 1.0e-3 from (0:inf);
    (* type="instance" *) parameter real vdd = 1.2 from (0:inf);
    (* type="instance" *) parameter real sharpness = 2.0 from [1:inf);

    // amplitude regulation, in differential drain amplitude; the defaults leave the tail fixed
    (* type="instance" *) parameter real fixed_share = 1.0 from (0:1];
    (* type="instance" *) parameter real gain_exponent = 0.5 from [0:1];
    (* type="instance" *) parameter real target = 100.0 from (0:inf);
    (* type="instance" *) parameter real attack_begin = 100.0 from (0:inf);
    (* type="instance" *) parameter real attack_end = 101.0 from (0:inf);
    (* type="instance" *) parameter real rate = 1.0e8 from (0:inf);
    (* type="instance" *) parameter real slew_rate = 1.0e7 from (0:inf);
    (* type="instance" *) parameter real steer_center = 0.0 from [0:inf);
    (* type="instance" *) parameter real steer_width = 0.05 from (0:inf);
    (* type="instance" *) parameter real integrator_start = 10.0 from [0:inf);
    (* type="instance" *) parameter real t_arm = 30.0e-9 from (0:inf);
    (* type="instance" *) parameter real tau_reg = 10.0e-12 from (0:inf);

    // The EN-low hold and the node scaling keep every internal node well
    // conditioned in the operating point, where the growth node has no ddt.
    localparam real hold_time = 10.0e-12;
    localparam real time_scale = 1.0e-9;
    // the integrator slows over its last 10 mV toward either rail, as its OTA's output saturates
    localparam real end_room = 0.01;
    // the attack pair's logistic reaches 1/40 of its full steal at attack_begin
    localparam real attack_knee = 3.6635616;

    real w0, enable, armed, r_loaded, r_tank, q_tank, share, a_tank, gain, switched_limit, overdrive, effective_gain, amplitude, rate_growth;
    real error, drive, room, steal, integral, regulated, start_level;

    analog begin
        w0 = 2.0 * `M_PI * f0;
        enable = min(max(V(en, vss) / vdd, 0.0), 1.0);

        // bias: a delay pole, then the bias pole
        I(bias_delay) <+ (V(bias_delay) - enable) + ddt(tau_delay * V(bias_delay));
        I(bias) <+ (V(bias) - V(bias_delay)) + ddt(tau_bias * V(bias));

        // arming: a ramp from EN that reaches 1 at t_arm, reset while EN is low
        I(arm) <+ time_scale * (ddt(V(arm)) - enable / t_arm - (1.0 - enable) * (0.0 - V(arm)) / hold_time);
        armed = min(max((V(arm) - 1.0) / 0.02, 0.0), 1.0);
        amplitude = exp(V(growth));

        // Integrator: held at integrator_start (VDD at most) until armed, then
        // falling at up to slew_rate while the amplitude is above the target.
        start_level = min(integrator_start, vdd);
        error = amplitude - target;
        drive = -slew_rate * tanh(rate * error / slew_rate);
        room = (drive < 0.0) ? min(max(V(integrator) / end_room, 0.0), 1.0)
                             : min(max((vdd - V(integrator)) / end_room, 0.0), 1.0);
        I(integrator) <+ time_scale * (ddt(V(integrator)) - armed * drive * room
                                       - (1.0 - armed) * (start_level - V(integrator)) / hold_time);

        // steering pair: the share of its unit that the integrator sends to R
        integral = 0.5 * (1.0 + tanh((V(integrator) - steer_center) / steer_width));

        // The attack pair, twice the steering unit, takes current from R's
        // mirror as the amplitude nears attack_end, where it takes one unit.
        steal = 2.0 / (1.0 + exp(min(-attack_knee * (amplitude - attack_end) / (attack_end - attack_begin), 200.0)));

        // the regulated part follows through its mirror gate's pole
        regulated = max(integral - steal, 0.0);
        I(steering) <+ (V(steering) - regulated) + ddt(tau_reg * V(steering));
        share = fixed_share + (1.0 - fixed_share) * min(max(V(steering), 0.0), 1.0);

        // The pair's output conductance g_out is taken out of the loaded tank
        // (r_t, q, a) and counted against the pair's gain instead, because it
        // is part of the drain current that the tail limits. Its share turns
        // on with the bias, and with g_out = 0 this is the plain loaded tank.
        // The pair's g_m goes as the tail share to gain_exponent.
        r_loaded = r_t * (1.0 - n) * (1.0 - n);
        r_tank = 1.0 / (1.0 / r_loaded - g_out);
        q_tank = q * r_tank / r_loaded;
        a_tank = (a * pow(share, gain_exponent) / r_loaded - g_out) * r_tank;
        gain = a_tank * V(bias);

        // A fully switched pair steers the tail from side to side, and the
        // fundamental of that square wave sets the largest amplitude.
        switched_limit = (4.0 / `M_PI) * i_tail * share * r_tank;
        overdrive = a_tank * amplitude / switched_limit;
        // With the default sharpness of 2 the pair's gain falls as 1/sqrt(1 + x^2),
        // from g_m at small swing to the switched limit, about as gently as a
        // pair in moderate inversion compresses.
        effective_gain = gain / pow(1.0 + pow(overdrive, sharpness), 1.0 / sharpness);

        // log envelope: dA/dt = (w0 / 2Q)(a - 1) A while EN is high, held at the seed while it is low
        rate_growth = enable * (w0 / (2.0 * q_tank)) * (effective_gain - 1.0)
                    + (1.0 - enable) * (ln(seed) - V(growth)) / hold_time;
        I(growth) <+ time_scale * (ddt(V(growth)) - rate_growth);

        V(envelope, vss) <+ amplitude;
        V(regulation, vss) <+ V(steering);
        V(outp, vss) <+ 0.5 * amplitude * sin(w0 * $abstime);
        V(outn, vss) <+ -0.5 * amplitude * sin(w0 * $abstime);
    end
endmodule
