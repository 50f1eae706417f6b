// wakeclk start-up: envelope, amplitude and frequency of the tank from the EN edge

`include "constants.vams"
`include "disciplines.vams"

module wakeclk_startup(outp, outn, envelope, en, vss);
    inout outp, outn, envelope, en, vss;
    electrical outp, outn, envelope, en, vss;
    electrical bias_delay, bias, growth;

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

    // The EN-low hold and the node scaling keep every internal node well
    // conditioned in the operating point, where the growth node has no ddt.
    localparam real hold_time = 10.0e-12;
    localparam real time_scale = 1.0e-9;

    real w0, enable, r_loaded, r_tank, q_tank, a_tank, gain, switched_limit, overdrive, effective_gain, amplitude, rate;

    analog begin
        w0 = 2.0 * `M_PI * f0;
        enable = min(max(V(en, vss) / vdd, 0.0), 1.0);

        // bias: a delay pole, then the bias pole
        I(bias_delay) <+ (V(bias_delay) - enable) + ddt(tau_delay * V(bias_delay));
        I(bias) <+ (V(bias) - V(bias_delay)) + ddt(tau_bias * V(bias));

        // The pair's output conductance g_out is taken out of the loaded tank
        // (r_t, q, a) and counted against the pair's gain instead, because it
        // is part of the drain current that the tail limits. Its share turns
        // on with the bias, and with g_out = 0 this is the plain loaded tank.
        r_loaded = r_t * (1.0 - n) * (1.0 - n);
        r_tank = 1.0 / (1.0 / r_loaded - g_out);
        q_tank = q * r_tank / r_loaded;
        a_tank = (a / r_loaded - g_out) * r_tank;
        gain = a_tank * V(bias);

        // A fully switched pair steers i_tail from side to side, and the
        // fundamental of that square wave sets the largest amplitude.
        switched_limit = (4.0 / `M_PI) * i_tail * r_tank;
        amplitude = exp(V(growth));
        overdrive = a_tank * amplitude / switched_limit;
        // With the default sharpness of 2 the pair's gain falls as 1/sqrt(1 + x^2),
        // from g_m at small swing to the switched limit, about as gently as a
        // pair in moderate inversion compresses.
        effective_gain = gain / pow(1.0 + pow(overdrive, sharpness), 1.0 / sharpness);

        // log envelope: dA/dt = (w0 / 2Q)(a - 1) A while EN is high, held at the seed while it is low
        rate = enable * (w0 / (2.0 * q_tank)) * (effective_gain - 1.0)
             + (1.0 - enable) * (ln(seed) - V(growth)) / hold_time;
        I(growth) <+ time_scale * (ddt(V(growth)) - rate);

        V(envelope, vss) <+ amplitude;
        V(outp, vss) <+ 0.5 * amplitude * sin(w0 * $abstime);
        V(outn, vss) <+ -0.5 * amplitude * sin(w0 * $abstime);
    end
endmodule
