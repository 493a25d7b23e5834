// bonra LNA behavioural two-port

`include "disciplines.vams"
`include "constants.vams"

// One real pole of the return transimpedances, three to a decade from 100 kHz
`define LAG(node, k, r_inv, r_gain, r_loc) \
    I(node) <+ V(node) - (r_inv * i_inv + r_gain * i_gain + r_loc * i_loc); \
    I(node) <+ ddt(V(node)) / (`M_TWO_PI * 1.0e5 * pow(10.0, k / 3.0));

module bonra(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;

    electrical bias, series_c, noise_node, x_state, x_rate, x_low, x;
    electrical out_state, out_rate, out_low;
    electrical res_a, res_a_rate, res_b, res_b_rate, gate_low, gate_low2;
    electrical lag0, lag1, lag2, lag3, lag4, lag5, lag6, lag7, lag8, lag9, lag10, lag11, lag12, lag13, lag14, lag15;
    branch (rfin, series_c) series_rl;

    // Input: DC level, shunt conductance and capacitance, series R-L-C branch
    parameter real vin_dc = 0.58;
    parameter real g_in = 0.0 from [0:inf);
    parameter real c_in = 0.0 from [0:inf);
    parameter real r_in = 36.0 from (0:inf);
    parameter real l_in = 1.6e-9 from (0:inf);
    parameter real c_in_series = 10e-12 from (0:inf);

    // Input-referred white noise voltage and current
    parameter real noise_v = 0.0 from [0:inf);
    parameter real noise_i = 0.0 from [0:inf);

    // Gain to x: gain, coupling high-pass, second-order denominator, zero
    parameter real a_x = -3.0;
    parameter real tau_x_hp = 1e-6 from (0:inf);
    parameter real b1_x = 0.0 from [0:inf);
    parameter real b2_x = 0.0 from [0:inf);
    parameter real tau_x_zero = 0.0;

    // Nonlinear currents in the RF state: into x from the inverter, drawn by the gain stage,
    // drawn from vloc by the rest (u is the input, x the x node, both from their bias)
    parameter real m20 = 0.0, m11 = 0.0, m02 = 0.0, m30 = 0.0, m21 = 0.0, m12 = 0.0, m03 = 0.0;
    parameter real k2_gain = 0.0, k3_gain = 0.0;

    // Coupling from x to the gain stage's gate: two high-passes, each a gain and a time constant
    parameter real a_gate = 1.0 from (0:inf);
    parameter real tau_gate = 1e-6 from (0:inf);
    parameter real a_gate2 = 0.0 from [0:inf);
    parameter real tau_gate2 = 1e-9 from (0:inf);
    parameter real n20 = 0.0, n11 = 0.0, n02 = 0.0;

    // Transimpedance from each current to x: residues of the poles, and a direct term
    parameter real r_inv_0 = 0.0, r_gain_0 = 0.0, r_loc_0 = 0.0;
    parameter real r_inv_1 = 0.0, r_gain_1 = 0.0, r_loc_1 = 0.0;
    parameter real r_inv_2 = 0.0, r_gain_2 = 0.0, r_loc_2 = 0.0;
    parameter real r_inv_3 = 0.0, r_gain_3 = 0.0, r_loc_3 = 0.0;
    parameter real r_inv_4 = 0.0, r_gain_4 = 0.0, r_loc_4 = 0.0;
    parameter real r_inv_5 = 0.0, r_gain_5 = 0.0, r_loc_5 = 0.0;
    parameter real r_inv_6 = 0.0, r_gain_6 = 0.0, r_loc_6 = 0.0;
    parameter real r_inv_7 = 0.0, r_gain_7 = 0.0, r_loc_7 = 0.0;
    parameter real r_inv_8 = 0.0, r_gain_8 = 0.0, r_loc_8 = 0.0;
    parameter real r_inv_9 = 0.0, r_gain_9 = 0.0, r_loc_9 = 0.0;
    parameter real r_inv_10 = 0.0, r_gain_10 = 0.0, r_loc_10 = 0.0;
    parameter real r_inv_11 = 0.0, r_gain_11 = 0.0, r_loc_11 = 0.0;
    parameter real r_inv_12 = 0.0, r_gain_12 = 0.0, r_loc_12 = 0.0;
    parameter real r_inv_13 = 0.0, r_gain_13 = 0.0, r_loc_13 = 0.0;
    parameter real r_inv_14 = 0.0, r_gain_14 = 0.0, r_loc_14 = 0.0;
    parameter real r_inv_15 = 0.0, r_gain_15 = 0.0, r_loc_15 = 0.0;
    parameter real d_inv = 0.0, d_gain = 0.0, d_loc = 0.0;

    // Resonant pair of the return transimpedances, (ra + rb s/w) / (1 + s/(w q) + (s/w)^2)
    parameter real f_res = 1e7 from (0:inf);
    parameter real q_res = 1.0 from (0:inf);
    parameter real ra_inv = 0.0, ra_gain = 0.0, ra_loc = 0.0;
    parameter real rb_inv = 0.0, rb_gain = 0.0, rb_loc = 0.0;

    // Gain stage to the output, normalized second and third order against x
    parameter real c2_gain = 0.0;
    parameter real c3_gain = 0.0;

    // Gain from x to the output: gain, coupling high-pass, second-order denominator, zero
    parameter real a_out = 6.0;
    parameter real tau_out_hp = 1e-6 from (0:inf);
    parameter real b1_out = 0.0 from [0:inf);
    parameter real b2_out = 0.0 from [0:inf);
    parameter real tau_out_zero = 0.0;

    // Output: DC level, resistance and shunt capacitance
    parameter real vout_dc = 0.36;
    parameter real r_out = 34.0 from (0:inf);
    parameter real c_out = 0.0 from [0:inf);

    real u, x_lin, x_now, v_gate, i_inv, i_gain, i_loc, y, out_lin, drive, w_res;

    analog begin
        // Input network around the bias point
        V(bias, vss) <+ vin_dc;
        I(rfin, vss) <+ g_in * (V(rfin, vss) - vin_dc) + c_in * ddt(V(rfin, vss));
        V(series_rl) <+ r_in * I(series_rl) + l_in * ddt(I(series_rl));
        I(series_c, bias) <+ c_in_series * ddt(V(series_c, bias));
        I(rfin, vss) <+ white_noise(noise_i * noise_i, "noise_i");

        // Noise voltage on a unit conductance, added to the sensed input
        I(noise_node, vss) <+ V(noise_node, vss);
        I(noise_node, vss) <+ white_noise(noise_v * noise_v, "noise_v");
        u = V(rfin, bias) + V(noise_node, vss);

        // Linear gain to x: second-order section with its zero, then the coupling high-pass
        I(x_rate) <+ V(x_rate) - ddt(V(x_state));
        I(x_state) <+ V(x_state) - a_x * u + b1_x * ddt(V(x_state)) + b2_x * ddt(V(x_rate));
        x_lin = V(x_state) + tau_x_zero * V(x_rate);
        I(x_low) <+ V(x_low) - x_lin;
        I(x_low) <+ tau_x_hp * ddt(V(x_low));

        // Nonlinear currents at the present input and x
        x_now = V(x);
        i_inv = m20 * u * u + m11 * u * x_now + m02 * x_now * x_now
                + m30 * u * u * u + m21 * u * u * x_now + m12 * u * x_now * x_now
                + m03 * x_now * x_now * x_now;
        I(gate_low) <+ V(gate_low) - x_now;
        I(gate_low) <+ tau_gate * ddt(V(gate_low));
        I(gate_low2) <+ V(gate_low2) - x_now;
        I(gate_low2) <+ tau_gate2 * ddt(V(gate_low2));
        v_gate = a_gate * (x_now - V(gate_low)) + a_gate2 * (x_now - V(gate_low2));
        i_gain = k2_gain * v_gate * v_gate + k3_gain * v_gate * v_gate * v_gate;
        i_loc = n20 * u * u + n11 * u * x_now + n02 * x_now * x_now;

        // Each current returns to x through its transimpedance
        `LAG(lag0, 0, r_inv_0, r_gain_0, r_loc_0)
        `LAG(lag1, 1, r_inv_1, r_gain_1, r_loc_1)
        `LAG(lag2, 2, r_inv_2, r_gain_2, r_loc_2)
        `LAG(lag3, 3, r_inv_3, r_gain_3, r_loc_3)
        `LAG(lag4, 4, r_inv_4, r_gain_4, r_loc_4)
        `LAG(lag5, 5, r_inv_5, r_gain_5, r_loc_5)
        `LAG(lag6, 6, r_inv_6, r_gain_6, r_loc_6)
        `LAG(lag7, 7, r_inv_7, r_gain_7, r_loc_7)
        `LAG(lag8, 8, r_inv_8, r_gain_8, r_loc_8)
        `LAG(lag9, 9, r_inv_9, r_gain_9, r_loc_9)
        `LAG(lag10, 10, r_inv_10, r_gain_10, r_loc_10)
        `LAG(lag11, 11, r_inv_11, r_gain_11, r_loc_11)
        `LAG(lag12, 12, r_inv_12, r_gain_12, r_loc_12)
        `LAG(lag13, 13, r_inv_13, r_gain_13, r_loc_13)
        `LAG(lag14, 14, r_inv_14, r_gain_14, r_loc_14)
        `LAG(lag15, 15, r_inv_15, r_gain_15, r_loc_15)
        // Resonant pair, one section for each part of its numerator
        w_res = `M_TWO_PI * f_res;
        I(res_a_rate) <+ V(res_a_rate) - ddt(V(res_a));
        I(res_a) <+ V(res_a) - (ra_inv * i_inv + ra_gain * i_gain + ra_loc * i_loc)
                    + ddt(V(res_a)) / (w_res * q_res) + ddt(V(res_a_rate)) / (w_res * w_res);
        I(res_b_rate) <+ V(res_b_rate) - ddt(V(res_b));
        I(res_b) <+ V(res_b) - (rb_inv * i_inv + rb_gain * i_gain + rb_loc * i_loc)
                    + ddt(V(res_b)) / (w_res * q_res) + ddt(V(res_b_rate)) / (w_res * w_res);

        I(x) <+ V(x) - (x_lin - V(x_low)) - (V(res_a) + V(res_b_rate) / w_res)
                     - (V(lag0) + V(lag1) + V(lag2) + V(lag3) + V(lag4) + V(lag5) + V(lag6) + V(lag7) + V(lag8) + V(lag9) + V(lag10) + V(lag11) + V(lag12) + V(lag13) + V(lag14) + V(lag15))
                     - (d_inv * i_inv + d_gain * i_gain + d_loc * i_loc);

        // Gain stage, normalized to x, its nonlinearity taken at the gate
        y = x_now + (c2_gain * v_gate * v_gate + c3_gain * v_gate * v_gate * v_gate)
                     / (a_gate + a_gate2);

        // Gain to the output: second-order section with its zero, then the coupling high-pass
        I(out_rate) <+ V(out_rate) - ddt(V(out_state));
        I(out_state) <+ V(out_state) - a_out * y + b1_out * ddt(V(out_state))
                        + b2_out * ddt(V(out_rate));
        out_lin = V(out_state) + tau_out_zero * V(out_rate);
        I(out_low) <+ V(out_low) - out_lin;
        I(out_low) <+ tau_out_hp * ddt(V(out_low));
        drive = out_lin - V(out_low);

        // Output source
        I(rfout, vss) <+ (V(rfout, vss) - vout_dc - drive) / r_out + c_out * ddt(V(rfout, vss));
    end
endmodule
