// Schimix behaviour model: coupling, RF pair, switching quad, folded cascodes and diode loads
`include "constants.vams"
`include "disciplines.vams"

module schimix(VDD, VSS, RFP, RFN, LOP, LON, IFP, IFN, T0, T1, T2, T3, T4, T5, HALF);
    inout VDD, VSS, RFP, RFN, LOP, LON, IFP, IFN;
    input T0, T1, T2, T3, T4, T5, HALF;
    electrical VDD, VSS, RFP, RFN, LOP, LON, IFP, IFN, T0, T1, T2, T3, T4, T5, HALF;

    // fold nodes in amperes, each the cascode's source voltage times its g_m at i_branch
    electrical FOLDP, FOLDN;

    // pins and couplings
    parameter real g_rf = 0 from [0:inf);
    parameter real c_rf = 0 from [0:inf);
    parameter real a_rf = 1 from (0:inf);
    parameter real g_lo = 0 from [0:inf);
    parameter real c_lo = 0 from [0:inf);
    parameter real a_lo = 1 from (0:inf);

    // RF pair
    parameter real gm = 10m from (0:inf);
    parameter real i_sat = 1m from (0:inf);

    // quad
    parameter real v_sw = 50m from (0:inf);

    // fold split at i_branch while the quad switches, and the cascode's inversion coefficient there
    parameter real k_fold = 1 from (0:1];
    parameter real f_fold = 1G from (0:inf);
    parameter real i_branch = 400u from (0:inf);
    parameter real ic_fold = 1 from (0:inf);

    // diode loads, alpha-power law
    parameter real beta = 10m from (0:inf);
    parameter real alpha = 2 from (1:3);
    parameter real v_t = 0.5 from (0:inf);
    parameter real v_soft = 20m from (0:inf);
    parameter real c_out = 0 from [0:inf);
    parameter real g_cross = 0;

    // offset and trim DAC
    parameter real i_os = 0;
    parameter real i_lsb = 1.5u from [0:inf);
    parameter real i_half = 0.75u from [0:inf);
    parameter real v_edge = 50m from (0:inf);

    real v_gate, v_lo_gate, i_pair, s, i_quad;
    real i_rest_p, i_rest_n, i_bp, i_bn, ov_p, ov_n, v_half_rail, code, half, up, down;

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        bit = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog function real soft_plus;
        input x;
        real x;
        soft_plus = x > 0 ? x + ln(1 + exp(-x)) : ln(1 + exp(x));
    endfunction

    // EKV interpolation of the cascode's current against its source, with g_m = 1 at i_rest
    analog function real cascode;
        input y, i_rest, ic;
        real y, i_rest, ic, sqrt_ic;
        begin
            sqrt_ic = sqrt(ic);
            cascode = i_rest / ic * pow(soft_plus(ln(exp(sqrt_ic) - 1) + y * sqrt_ic / (2 * i_rest * (1 - exp(-sqrt_ic)))), 2);
        end
    endfunction

    analog function real soft_positive;
        input x, width;
        real x, width;
        soft_positive = 0.5 * (x + sqrt(x * x + 4 * width * width));
    endfunction

    analog begin
        // pin admittances
        I(RFP, VSS) <+ g_rf * V(RFP, VSS) + c_rf * ddt(V(RFP, VSS));
        I(RFN, VSS) <+ g_rf * V(RFN, VSS) + c_rf * ddt(V(RFN, VSS));
        I(LOP, VSS) <+ g_lo * V(LOP, VSS) + c_lo * ddt(V(LOP, VSS));
        I(LON, VSS) <+ g_lo * V(LON, VSS) + c_lo * ddt(V(LON, VSS));

        // RF pair and quad
        v_gate = a_rf * V(RFP, RFN);
        i_pair = i_sat * tanh(gm * v_gate / i_sat);
        v_lo_gate = a_lo * V(LOP, LON);
        s = tanh(v_lo_gate / v_sw);
        i_quad = 0.5 * i_pair * s;

        // branch currents through the PMOS cascodes, whose g_m falls with their current
        i_rest_p = i_branch + 0.5 * i_os;
        i_rest_n = i_branch - 0.5 * i_os;
        i_bp = cascode(V(FOLDP, VSS), i_rest_p, ic_fold);
        i_bn = cascode(V(FOLDN, VSS), i_rest_n, ic_fold);
        I(VDD, IFP) <+ i_bp;
        I(VDD, IFN) <+ i_bn;

        // Fold nodes: the quad's current against the source's loss, the fold capacitance and the cascode.
        // At i_branch the split is g_m / (g_m + g_loss) = k_fold and its pole (g_m + g_loss) / (2 pi C) =
        // f_fold, so in units of that g_m the loss is (1 - k_fold) / k_fold and C is 1 / (2 pi f_fold k_fold).
        I(FOLDP, VSS) <+ i_quad + (1 - k_fold) / k_fold * V(FOLDP, VSS)
                       + (i_bp - i_rest_p) + ddt(V(FOLDP, VSS)) / (`M_TWO_PI * f_fold * k_fold);
        I(FOLDN, VSS) <+ -i_quad + (1 - k_fold) / k_fold * V(FOLDN, VSS)
                       + (i_bn - i_rest_n) + ddt(V(FOLDN, VSS)) / (`M_TWO_PI * f_fold * k_fold);

        // trim DAC, a low bit steers its current to IFP
        v_half_rail = 0.5 * V(VDD, VSS);
        code = bit(V(T0, VSS), v_half_rail, v_edge) + 2 * bit(V(T1, VSS), v_half_rail, v_edge)
             + 4 * bit(V(T2, VSS), v_half_rail, v_edge) + 8 * bit(V(T3, VSS), v_half_rail, v_edge)
             + 16 * bit(V(T4, VSS), v_half_rail, v_edge) + 32 * bit(V(T5, VSS), v_half_rail, v_edge);
        half = bit(V(HALF, VSS), v_half_rail, v_edge);
        up = i_lsb * (63 - code) + i_half * half;
        down = i_lsb * code;
        I(VDD, IFP) <+ up;
        I(VDD, IFN) <+ down;

        // diode loads, I = (beta/2)(V_GS - V_T)^alpha
        ov_p = soft_positive(V(IFP, VSS) - v_t, v_soft);
        ov_n = soft_positive(V(IFN, VSS) - v_t, v_soft);
        I(IFP, VSS) <+ 0.5 * beta * pow(ov_p, alpha) + c_out * ddt(V(IFP, VSS));
        I(IFN, VSS) <+ 0.5 * beta * pow(ov_n, alpha) + c_out * ddt(V(IFN, VSS));

        // the quad's crossings pass differential fold current, which the cascodes show across the IF
        I(IFP, IFN) <+ g_cross * V(IFP, IFN);
    end
endmodule
