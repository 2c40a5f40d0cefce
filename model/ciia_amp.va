// Behavioural model of the ciia core
`include "disciplines.vams"
`include "constants.vams"

module ciia_core_va(vdd, vss, inp, inn, outp, outn, ibias, en, clk, cmp, pg, en_i, clk_i, hold,
                    t0, t1, t2, t3, t4, t5);
    inout vdd, vss, inp, inn, outp, outn, ibias, en, clk, cmp, pg, en_i, clk_i, hold;
    inout t0, t1, t2, t3, t4, t5;
    electrical vdd, vss, inp, inn, outp, outn, ibias, en, clk, cmp, pg, en_i, clk_i, hold;
    electrical t0, t1, t2, t3, t4, t5;
    electrical buffer_node, tia_node;

    // Inputs
    parameter real vpin = 0.7;
    parameter real icm_ref = 20e-6;
    parameter real rin_cm = 4.5e3 from (0:inf);
    parameter real c_pin = 0.75e-12 from [0:inf);
    parameter real input_offset = 0;

    // Common-gate stages
    parameter real i_cg_ref = 5e-6 from (0:inf);
    parameter real cg_fall = 0;
    parameter real v_cg = 40e-3 from (0:inf);
    parameter real g_loss = 0;

    // Buffer core
    parameter real full_scale = 4e-6 from (0:inf);
    parameter real mirror_gain = 2;
    parameter real buffer_k2 = 0;
    parameter real buffer_k3 = 0;
    parameter real cm_gain = 0;
    parameter real f_buffer = 10e6 from (0:inf);
    parameter real f_buffer_power = 0;

    // Transimpedance amplifier
    parameter real rt_tia = 200e3;
    parameter real tia_k2 = 0;
    parameter real tia_k3 = 0;
    parameter real tia_offset = 0;
    parameter real f_tia = 2.5e6 from (0:inf);
    parameter real vcm_out = 0.9;
    parameter real cm_k2 = 0;
    parameter real out_high = 1.6;
    parameter real out_low = 0.2;
    parameter real out_soft = 0.02 from (0:inf);
    parameter real r_out = 100 from (0:inf);

    // Trim DAC
    parameter real dac_zero = -1.97e-6;
    parameter real dac_w0 = 62.5e-9;
    parameter real dac_w1 = 125e-9;
    parameter real dac_w2 = 250e-9;
    parameter real dac_w3 = 500e-9;
    parameter real dac_w4 = 1e-6;
    parameter real dac_w5 = 2e-6;
    parameter real dac_half = -31.25e-9;

    // Comparator
    parameter real comp_offset = 0;
    parameter real comp_width = 0.5e-3 from (0:inf);

    // Bias, power-good and supply
    parameter real vb_pin = 0.6;
    parameter real r_bias = 50e3 from (0:inf);
    parameter real ibias_nom = 5e-6;
    parameter real ipg = 1e-6;
    parameter real ipg_width = 50e-9 from (0:inf);
    parameter real idd_on = 200e-6;
    parameter real idd_off = 10e-9;
    parameter real g_off = 1e-9 from [0:inf);
    parameter real v_logic = 0.02 from (0:inf);
    parameter real r_logic = 100 from (0:inf);

    real supply, half_supply, en_level, clk_level, hold_level, enabled;
    real bits[0:5];
    real ib, bias_good;
    real v_cm, v_dm, i_cm, i_cg, g_cg, share, i_dm, i_p, i_n;
    real x_in, x_buffer, f_mirror, x_dac, x_tia, vod_lin;
    real vod_scale, vcm_target, half_vod, high_room, low_room, vp, vn;
    real decision;

    analog function real step;
        input x, width;
        real x, width;
        begin
            step = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // Clamp between low and high with rounded knees of width soft
    analog function real clamp;
        input x, low, high, soft;
        real x, low, high, soft;
        begin
            clamp = x - soft * softplus((x - high) / soft) + soft * softplus((low - x) / soft);
        end
    endfunction

    analog begin
        // Read the supply and the logic inputs
        supply = max(V(vdd, vss), 0.1);
        half_supply = 0.5 * supply;
        en_level = step(V(en, vss) - half_supply, v_logic);
        clk_level = step(V(clk, vss) - half_supply, v_logic);
        hold_level = step(V(hold, vss) - half_supply, v_logic);
        bits[0] = step(V(t0, vss) - half_supply, v_logic);
        bits[1] = step(V(t1, vss) - half_supply, v_logic);
        bits[2] = step(V(t2, vss) - half_supply, v_logic);
        bits[3] = step(V(t3, vss) - half_supply, v_logic);
        bits[4] = step(V(t4, vss) - half_supply, v_logic);
        bits[5] = step(V(t5, vss) - half_supply, v_logic);

        // Sense the bias pin and set power-good
        ib = ibias_nom + (V(ibias, vss) - vb_pin) / r_bias;
        I(ibias, vss) <+ ib;
        bias_good = step(ib - ipg, ipg_width);
        enabled = en_level * bias_good;

        // Hold the input pins near vpin
        v_cm = 0.5 * (V(inp, vss) + V(inn, vss));
        v_dm = V(inp, vss) - V(inn, vss);
        i_cm = icm_ref + (v_cm - vpin) / rin_cm;

        // Take the differential current into the common-gate sources, whose current and
        // conductance fall as the common-mode current raises the pins, and into a loss
        i_cg = i_cg_ref * limexp(-cg_fall * (i_cm - icm_ref));
        g_cg = i_cg / v_cg;
        share = g_cg / (g_cg + g_loss);
        i_dm = (g_cg + g_loss) * v_dm;
        i_p = i_cm + 0.5 * i_dm;
        i_n = i_cm - 0.5 * i_dm;

        // Drive the pins, each with its own capacitance
        I(inp, vss) <+ enabled * i_p + g_off * V(inp, vss) + c_pin * ddt(V(inp, vss));
        I(inn, vss) <+ enabled * i_n + g_off * V(inn, vss) + c_pin * ddt(V(inn, vss));

        // Mirror the common-gate share into the summing nodes, as half their difference
        x_in = (i_dm + input_offset) / full_scale;
        x_buffer = 0.5 * mirror_gain * share * (i_dm + input_offset) * (1 + buffer_k2 * x_in + buffer_k3 * x_in * x_in)
                   + cm_gain * (i_cm - icm_ref);

        // Filter through the first pole, which moves with the common-gate current, in
        // microamps on its node
        f_mirror = f_buffer * pow(i_cg / i_cg_ref, f_buffer_power);
        I(buffer_node) <+ V(buffer_node) - 1e6 * x_buffer;
        I(buffer_node) <+ ddt(V(buffer_node)) / (`M_TWO_PI * f_mirror);

        // Add the trim current, with the half step while hold is low
        x_dac = dac_zero + dac_w0 * bits[0] + dac_w1 * bits[1] + dac_w2 * bits[2] + dac_w3 * bits[3]
                + dac_w4 * bits[4] + dac_w5 * bits[5] + dac_half * (1 - hold_level);

        // Convert with the transimpedance and its bow, then the second pole
        x_tia = 1e-6 * V(buffer_node) + x_dac;
        vod_lin = rt_tia * x_tia * (1 + tia_k2 * x_tia / full_scale + tia_k3 * (x_tia / full_scale) * (x_tia / full_scale))
                  + tia_offset;
        I(tia_node) <+ V(tia_node) - vod_lin;
        I(tia_node) <+ ddt(V(tia_node) / (`M_TWO_PI * f_tia));

        // Drive the outputs about their common mode, each limited to its swing
        vod_scale = V(tia_node) / (rt_tia * full_scale);
        vcm_target = vcm_out + cm_k2 * vod_scale * vod_scale;
        half_vod = 0.5 * V(tia_node);
        high_room = out_high - vcm_target;
        low_room = out_low - vcm_target;
        vp = vcm_target + clamp(half_vod, low_room, high_room, out_soft);
        vn = vcm_target + clamp(-half_vod, low_room, high_room, out_soft);
        I(outp, vss) <+ (V(outp, vss) - enabled * vp) / r_out;
        I(outn, vss) <+ (V(outn, vss) - enabled * vn) / r_out;

        // Decide on the output difference
        decision = step(V(outp, vss) - V(outn, vss) - comp_offset, comp_width);
        I(cmp, vss) <+ (V(cmp, vss) - enabled * supply * decision) / r_logic;

        // Drive the buffered logic outputs
        I(pg, vss) <+ (V(pg, vss) - supply * enabled) / r_logic;
        I(en_i, vss) <+ (V(en_i, vss) - supply * en_level) / r_logic;
        I(clk_i, vss) <+ (V(clk_i, vss) - supply * clk_level) / r_logic;

        // Draw the supply current of the analog blocks
        I(vdd, vss) <+ enabled * idd_on + (1 - enabled) * idd_off;

        // Load the logic inputs with a leak only
        I(hold, vss) <+ g_off * V(hold, vss);
        I(t0, vss) <+ g_off * V(t0, vss);
        I(t1, vss) <+ g_off * V(t1, vss);
        I(t2, vss) <+ g_off * V(t2, vss);
        I(t3, vss) <+ g_off * V(t3, vss);
        I(t4, vss) <+ g_off * V(t4, vss);
        I(t5, vss) <+ g_off * V(t5, vss);
        I(en, vss) <+ g_off * V(en, vss);
        I(clk, vss) <+ g_off * V(clk, vss);
    end
endmodule
