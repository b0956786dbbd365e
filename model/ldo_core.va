// carrierrail analog core model

`include "disciplines.vams"
`include "constants.vams"

// Smooth step, minimum and maximum
`define step(x, w) (0.5 * (1.0 + tanh((x) / (w))))
`define smax(a, b, d) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + (d) * (d))))
`define smin(a, b, d) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + (d) * (d))))

module ldo_core(VIN, VSS, VOUT, vref, en_bias, en_bias_p, en_loop, en_loop_p, en_loop_b, pg_raw, nbias,
                VDDC, trim3, trim2, trim1, trim0);
    inout VIN, VSS, VOUT, pg_raw, nbias;
    input vref, en_bias, en_bias_p, en_loop, en_loop_p, en_loop_b, VDDC, trim3, trim2, trim1, trim0;
    electrical VIN, VSS, VOUT, vref, en_bias, en_bias_p, en_loop, en_loop_p, en_loop_b, pg_raw, nbias;
    electrical VDDC, trim3, trim2, trim1, trim0;

    // States: bias, loop enable, tracked pass current (1 V per mA), power-good latch
    electrical bias, loop, track, good;

    // Regulation: the ratio is a line in the trim code, with ratio at code 1000
    parameter real ratio = 2.0 from (0:inf);
    parameter real ratio_step = 0.00808;
    parameter real code_mid = 8.0;
    parameter real offset = 0.0;
    parameter real gm_dc = 0.25 from (0:inf);

    // Loop speed against load, for the output capacitor the loop was designed on
    parameter real ugf_light = 1e3 from (0:inf);
    parameter real ugf_heavy = 138e3 from (0:inf);
    parameter real i_heavy = 1e-3 from (0:inf);
    parameter real c_design = 470e-9 from (0:inf);
    parameter real zero_ratio = 4.0 from (1:inf);

    // Current limit and wake-up
    parameter real ilim = 12e-3 from (0:inf);
    parameter real ilim_slope = 0.0;
    parameter real v_drop = 0.2 from (0:inf);
    parameter real t_loop = 1e-6 from (0:inf);
    parameter real t_bias = 1e-6 from (0:inf);
    parameter real i_sink = 20e-6 from [0:inf);

    // Ground current
    parameter real iq = 1.7e-6 from [0:inf);
    parameter real k_gnd = 0.01 from [0:inf);
    parameter real r_divider = 2.4e6 from (0:inf);

    // Power good
    parameter real v_rise = 1.137 from (0:inf);
    parameter real v_fall = 1.08 from (0:v_rise);
    parameter real t_pg = 1e-6 from (0:inf);
    parameter real v_pg_min = 0.9 from [0:inf);

    // Logic levels and outputs
    parameter real v_enable = 0.6 from (0:inf);
    parameter real v_nbias = 0.6 from [0:inf);
    parameter real r_out = 10e3 from (0:inf);

    real enable_bias, enable_loop, b, l, vout, headroom, half, code;
    real i_track, f_unity, g_unity, target, demand, limit_high, limit_low, i_pass;
    real p, threshold, pg_target;

    analog begin
        vout = V(VOUT, VSS);

        // Enables from the VDDC-level inputs
        enable_bias = `step(V(en_bias, VSS) - v_enable, 0.02);
        enable_loop = `step(V(en_loop, VSS) - v_enable, 0.02);

        // Bias settles after en_bias
        b = V(bias);
        I(bias) <+ b - enable_bias;
        I(bias) <+ t_bias * ddt(b);

        // Loop starts after en_loop, once the bias is there
        l = V(loop);
        I(loop) <+ l - enable_loop * b;
        I(loop) <+ t_loop * ddt(l);

        // Unity-gain frequency follows the tracked pass current
        i_track = 1e-3 * V(track);
        f_unity = ugf_light + (ugf_heavy - ugf_light) * `smax(i_track, 0.0, 1e-9) / i_heavy;
        g_unity = 2.0 * `M_PI * c_design * f_unity;

        // Trim code from the VDDC-level bits
        half = 0.5 * V(VDDC, VSS);
        code = 8.0 * `step(V(trim3, VSS) - half, 0.02) + 4.0 * `step(V(trim2, VSS) - half, 0.02)
             + 2.0 * `step(V(trim1, VSS) - half, 0.02) + `step(V(trim0, VSS) - half, 0.02);

        // Regulate to the trimmed ratio times vref, less the load over the DC transconductance
        target = (ratio + ratio_step * (code - code_mid)) * V(vref, VSS) + offset - i_track / gm_dc;
        demand = i_track + g_unity * (target - vout);

        // Clip to the current limit and the output sink
        headroom = tanh(`smax(V(VIN, VOUT), 0.0, 1e-3) / v_drop);
        limit_high = l * headroom * `smax(ilim + ilim_slope * vout, 0.0, 1e-9);
        limit_low = -l * i_sink;
        i_pass = `smin(`smax(demand, limit_low, 1e-10), limit_high, 1e-10);

        // Track the pass current a few times below the unity-gain frequency
        // The rate goes into the conductance and not into ddt(), because a
        // varying factor on ddt() becomes an extra unknown that chatters.
        I(track) <+ (V(track) - 1e3 * i_pass) * 2.0 * `M_PI * f_unity / zero_ratio;
        I(track) <+ ddt(V(track));

        // Pass device and output sink
        I(VIN, VOUT) <+ `smax(i_pass, 0.0, 1e-10);
        I(VOUT, VSS) <+ `smax(-i_pass, 0.0, 1e-10);

        // Ground current: a constant plus a share of the load, and the divider on VOUT
        I(VOUT, VSS) <+ vout / r_divider;
        I(VIN, VSS) <+ b * `smax(iq - vout / r_divider, 0.0, 1e-10) + k_gnd * `smax(i_pass, 0.0, 1e-10);

        // Power good with hysteresis: the latch state picks the threshold
        p = V(good);
        threshold = v_rise - (v_rise - v_fall) * `smin(`smax(p, 0.0, 1e-3), 1.0, 1e-3);
        pg_target = b * `step(vout - threshold, 1e-3) * `step(vout - v_pg_min, 0.01);
        I(good) <+ p - pg_target;
        I(good) <+ t_pg * ddt(p);

        // Outputs through a resistance
        I(pg_raw, VSS) <+ (V(pg_raw, VSS) - p * vout) / r_out;
        I(nbias, VSS) <+ (V(nbias, VSS) - b * v_nbias) / r_out;
    end
endmodule
