// hpf_model: behavioural model of the ranged-cutoff high-pass, parameters from block runs

`include "constants.vams"
`include "disciplines.vams"

module hpf_model(IN, OUT, VB, VCM, EN, BOOST, BOOST_BIAS, BR1, BR2, BR3, BR4, FR, OUTW, VDD, VSS);
    inout IN, OUT, VB, VCM, EN, BOOST, BOOST_BIAS, BR1, BR2, BR3, BR4, FR, OUTW, VDD, VSS;
    electrical IN, OUT, VB, VCM, EN, BOOST, BOOST_BIAS, BR1, BR2, BR3, BR4, FR, OUTW, VDD, VSS;
    electrical drive, window;

    // capacitors
    parameter real cin = 20e-12 from (0:inf);
    parameter real c_load = 0.2e-12 from [0:inf);
    parameter real c_wire = 0.1e-12 from [0:inf);
    parameter real c_vb = 0.5e-12 from (0:inf);

    // code current, one value a branch
    parameter real i_base = 1e-9 from [0:inf);
    parameter real i_br1 = 2e-9 from [0:inf);
    parameter real i_br2 = 5e-9 from [0:inf);
    parameter real i_br3 = 16e-9 from [0:inf);
    parameter real i_br4 = 40e-9 from [0:inf);
    parameter real v_logic = 0.02 from (0:inf);

    // stack and replica, K = k_ratio (i_code / i_zero)^k_power exp(i_code / i_moderate)
    parameter real k_ratio = 76 from (0:inf);
    parameter real k_power = 0;
    parameter real i_moderate = 1 from (0:inf);
    parameter real n = 1.3 from [1:inf);
    parameter real vg0 = 0.4;
    parameter real i_zero = 1e-9 from (0:inf);

    // VB servo and follower
    parameter real servo_offset = 0;
    parameter real servo_tau = 1e-6 from (0:inf);
    parameter real i_sink_run = 150e-9 from (0:inf);
    parameter real i_sink_boost = 280e-9 from (0:inf);
    parameter real i_sink_bias = 2.3e-6 from (0:inf);

    // boost switch, leakage, floor
    parameter real g_boost = 12.5e-6 from [0:inf);
    parameter real i_leak = 0;
    parameter real g_floor = 1e-15 from (0:inf);

    // restore comparator on VA - VB
    parameter real trip_pos = 0.125 from (0:inf);
    parameter real trip_neg = -0.115 from (-inf:0);
    parameter real hysteresis = 3e-3 from [0:0.1);
    parameter real trip_width = 0.1e-3 from (0:inf);
    parameter real restore_tau = 0.5e-6 from (0:inf);
    parameter real r_outw = 2e3 from (0:inf);

    real ut, half, en, boost, bias, i_code, k, vg, i_forward, i_reverse;
    real error, i_follower, i_sink, i_leakage;
    real fr, swing, outside, flagged;

    // smooth logic level, 0 to 1 about half the supply
    analog function real level;
        input v, half, width;
        real v, half, width;
        level = 0.5 * (1 + tanh((v - half) / width));
    endfunction

    analog begin
        ut = `P_K * $temperature / `P_Q;
        half = 0.5 * V(VDD, VSS);

        // control inputs
        en = level(V(EN, VSS), half, v_logic);
        boost = level(V(BOOST, VSS), half, v_logic);
        bias = level(V(BOOST_BIAS, VSS), half, v_logic);

        // code current
        // The 1e-21 A floor keeps the gate line's logarithm finite in power-down.
        i_code = en * (i_base
            + i_br1 * level(V(BR1, VSS), half, v_logic)
            + i_br2 * level(V(BR2, VSS), half, v_logic)
            + i_br3 * level(V(BR3, VSS), half, v_logic)
            + i_br4 * level(V(BR4, VSS), half, v_logic)) + 1e-21;

        // stack and replica
        // Every device is in weak inversion with its bulk on VSS (Architecture, Budgets,
        // Corner frequency and Distortion):
        //   I = i_zero exp((V_G - vg0) / (n U_T)) (exp(-V_S / U_T) - exp(-V_D / U_T))
        // The replica acts as k devices carrying i_code with the source on VB, which gives
        // the gate line vg. Four devices in series act as one device at a quarter of the
        // current, so the stack carries i_code / (4 k) (1 - exp(-(V_A - V_B) / U_T)), and its
        // conductance at V_A = V_B is i_code / (4 k U_T). n and vg0 cancel there. k drifts
        // up with the code current, as the model bench fits it from the block runs.
        k = k_ratio * pow(i_code / i_zero, k_power) * exp(i_code / i_moderate);
        vg = vg0 + n * (V(VB, VSS) + ut * ln(i_code / (k * i_zero)));
        i_forward = 0.25 * i_zero * exp((vg - vg0) / (n * ut) - V(VB, VSS) / ut);
        i_reverse = 0.25 * i_zero * limexp((vg - vg0) / (n * ut) - V(OUT, VSS) / ut);
        I(OUT, VB) <+ i_forward - i_reverse;
        I(VDD, VB) <+ i_code;

        // boost switch
        I(OUT, VB) <+ en * boost * g_boost * V(OUT, VB);

        // VB servo
        // drive is the level VB takes when the follower carries i_sink_run. The OTA
        // integrates the VB error into it, and the node is scaled to 1 S, so servo_tau
        // stands as its capacitance. Soft clamps hold it within the rails as the OTA's
        // output swing would.
        error = V(VCM, VSS) + servo_offset - V(VB, VSS);
        I(drive, VSS) <+ servo_tau * ddt(V(drive, VSS));
        I(drive, VSS) <+ -en * error + (1 - en) * V(drive, VSS);
        I(drive, VSS) <+ 1e-3 * (limexp(V(drive, VDD) / 0.01) - limexp(V(VSS, drive) / 0.01));

        // follower and its sinks
        // The follower sources freely, but only the sinks pull VB down. BOOST adds a small
        // sink and BOOST_BIAS the large one. Their bias line is off in power-down.
        i_follower = en * i_sink_run * limexp(V(drive, VB) / ut);
        i_sink = en * (i_sink_run + boost * (i_sink_boost - i_sink_run)
            + bias * (i_sink_bias - i_sink_boost)) * (1 - limexp(-V(VB, VSS) / ut));
        I(VDD, VB) <+ i_follower;
        I(VB, VSS) <+ i_sink;

        // leakage into VA, fading at the rail it comes from
        if (i_leak >= 0)
            i_leakage = i_leak * (1 - limexp(-V(VDD, OUT) / ut));
        else
            i_leakage = i_leak * (1 - limexp(-V(OUT, VSS) / ut));
        I(VSS, OUT) <+ i_leakage;

        // restore comparator
        // window is the flag from 0 to 1. A high flag moves both trips inward by the
        // hysteresis, so the flag latches through its own level. It tips a little ahead of
        // each trip, about 0.25 mV with the defaults, and below about 2 trip_width the
        // hysteresis no longer latches at all.
        fr = level(V(FR, VSS), half, v_logic);
        swing = V(OUT, VB);
        flagged = V(window, VSS);
        outside = level(swing, trip_pos - hysteresis * flagged, trip_width)
            + level(-swing, -trip_neg - hysteresis * flagged, trip_width);
        I(window, VSS) <+ restore_tau * ddt(V(window, VSS));
        I(window, VSS) <+ V(window, VSS) - en * fr * outside;
        I(OUTW, VSS) <+ (V(OUTW, VSS) - V(window, VSS) * V(VDD, VSS)) / r_outw;

        // capacitors
        I(IN, OUT) <+ cin * ddt(V(IN, OUT));
        I(OUT, VSS) <+ (c_load + c_wire) * ddt(V(OUT, VSS));
        I(VB, VSS) <+ c_vb * ddt(V(VB, VSS));

        // floor, for a defined operating point in power-down
        I(OUT, VB) <+ g_floor * V(OUT, VB);
        I(VB, VSS) <+ g_floor * V(VB, VSS);
    end
endmodule
