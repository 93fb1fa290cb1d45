`include "constants.vams"
`include "disciplines.vams"

module rx_channel_va(vdd, vss, ibias, pd, outp, outn, clk, cmp_en, cmp, code4, code3, code2, code1, code0, half, en);
    inout vdd, vss, ibias, pd, outp, outn, clk, cmp_en, cmp, code4, code3, code2, code1, code0, half, en;
    electrical vdd, vss, ibias, pd, outp, outn, clk, cmp_en, cmp, code4, code3, code2, code1, code0, half, en;

    // states of the poles and of the comparator's lag
    electrical tia_in, tia_out, ai, ai_rate, decision;

    // defaults: the typical corner's fit

    // transimpedance and poles
    parameter real zt_ohm = 4308.0 from (0:inf);
    parameter real f_tia_hz = 456e6 from (0:inf);
    parameter real f_tia2_hz = 4.53e9 from (0:inf);
    parameter real f_p_hz = 531e6 from (0:inf);
    parameter real q_p = 0.704 from (0:inf);
    parameter real f_z_hz = 363e6 from (0:inf);

    // offset versus code, at the output
    parameter real vos_v = 3.89e-3;
    parameter real lsb_v = 5.03e-3;
    parameter real half_lsb = -0.525;
    parameter real v_logic_v = 0.05 from (0:inf);

    // supply, bias and ports
    parameter real vdd_v = 1.2 from (0:inf);
    parameter real a_vdd = 1.47e-3;  // matched at 100 MHz
    parameter real idd_a = 3.59e-3 from [0:inf);
    parameter real idd_pdn_a = 58e-9 from [0:inf);
    parameter real vcm_v = 0.792;
    parameter real v_pd_v = 0.604;
    parameter real r_in_ohm = 0.1 from (0:inf);
    parameter real r_ibias_ohm = 10e3 from (0:inf);

    // comparator
    parameter real v_cmp_v = 0.5e-3 from (0:inf);
    parameter real tau_cmp_s = 1e-9 from (0:inf);

    real w_tia, w_tia2, w_p, w_z;
    real b4, b3, b2, b1, b0, b_half, b_en, code, v_code;
    real i_sig, x, vdiff;

    analog begin
        w_tia = `M_TWO_PI * f_tia_hz;
        w_tia2 = `M_TWO_PI * f_tia2_hz;
        w_p = `M_TWO_PI * f_p_hz;
        w_z = `M_TWO_PI * f_z_hz;

        // thresholded code pins
        b4 = 0.5 * (1 + tanh((V(code4, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        b3 = 0.5 * (1 + tanh((V(code3, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        b2 = 0.5 * (1 + tanh((V(code2, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        b1 = 0.5 * (1 + tanh((V(code1, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        b0 = 0.5 * (1 + tanh((V(code0, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        b_half = 0.5 * (1 + tanh((V(half, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        b_en = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_logic_v));
        code = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;
        v_code = vos_v + lsb_v * (code - 16) + half_lsb * lsb_v * b_half;

        // pd is a virtual ground, so the photodiode's pole with the TIA lies in f_tia_hz;
        // the signal current is the one drawn out of pd; powered down, pd is held at vss
        I(pd, vss) <+ (V(pd, vss) - b_en * v_pd_v) / r_in_ohm;
        i_sig = (b_en * v_pd_v - V(pd, vss)) / r_in_ohm;

        // offset and supply enter with the signal and settle through the same poles
        x = zt_ohm * i_sig + v_code + a_vdd * (V(vdd, vss) - vdd_v);

        // TIA: x / ((1 + s/w_tia) (1 + s/w_tia2))
        I(tia_in, vss) <+ V(tia_in, vss) - x + ddt(V(tia_in, vss)) / w_tia;
        I(tia_out, vss) <+ V(tia_out, vss) - V(tia_in, vss) + ddt(V(tia_out, vss)) / w_tia2;

        // gain stage: (1 + s/w_z) / (1 + s/(q_p w_p) + s^2/w_p^2), ai_rate = d(ai)/dt / w_p
        I(ai, vss) <+ ddt(V(ai, vss)) / w_p - V(ai_rate, vss);
        I(ai_rate, vss) <+ ddt(V(ai_rate, vss)) / w_p + V(ai_rate, vss) / q_p + V(ai, vss) - V(tia_out, vss);
        vdiff = V(ai, vss) + V(ai_rate, vss) * w_p / w_z;

        // powered down, both outputs are parked at vdd; the wake is not modelled
        V(outp, vss) <+ b_en * (vcm_v + 0.5 * vdiff) + (1 - b_en) * V(vdd, vss);
        V(outn, vss) <+ b_en * (vcm_v - 0.5 * vdiff) + (1 - b_en) * V(vdd, vss);

        // comparator: a continuous, smooth sign of V(outp) - V(outn) through a short lag,
        // without clk or cmp_en
        I(decision, vss) <+ V(decision, vss) - 0.5 * V(vdd, vss) * (1 + tanh(V(outp, outn) / v_cmp_v))
                            + ddt(tau_cmp_s * V(decision, vss));
        V(cmp, vss) <+ V(decision, vss);

        // supply current of the channel; the bench's bias current returns to vss
        I(vdd, vss) <+ b_en * idd_a + (1 - b_en) * idd_pdn_a;
        I(ibias, vss) <+ V(ibias, vss) / r_ibias_ohm;
    end
endmodule
