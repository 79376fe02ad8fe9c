// The BLANS model holds small-signal figures for normal mode and each of the six test states at three frequencies
// in the band, composed from the blocks by model/parameters.py, and picks the case from TEST_EN and the arm inputs
// at half the supply. The input is a correlated noise pair (en in series, in = Ycor en + iu in shunt) ahead of a
// noiseless input admittance, and both outputs are ideal voltage sources driven from the voltage behind the pair.
// Between the three frequencies each figure Q follows the quadratic through its three values in
// u = 1 + (s/omega0)^2, which is 1 - (f/f0)^2 on the jw axis: Q(s) = E(u) + (s/omega0) O(u), with E through the
// real parts and O through the imaginary parts over f/f0. The model is exact at the three frequencies and meant
// for the band alone.

`include "constants.vams"
`include "disciplines.vams"

module blans(rfin, rfout, testout, ibias, test_en, arm1, arm2, arm3, arm4, arm5, vdd, vss);
    inout rfin, rfout, testout, ibias, test_en, arm1, arm2, arm3, arm4, arm5, vdd, vss;
    electrical rfin, rfout, testout, ibias, test_en, arm1, arm2, arm3, arm4, arm5, vdd, vss;
    electrical inner, inner_d, inner_u, inner_ud, inner_uu, inner_uud;
    electrical na, na_d, na_u, na_ud, na_uu, na_uud;
    electrical nb, nb_d, nb_u, nb_ud, nb_uu;
    electrical nc, nc_d, nc_u, nc_ud, nc_uu;

    parameter real frequency_low = 2.36e9 from (0:inf);
    parameter real frequency_mid = 2.44e9 from (0:inf);
    parameter real frequency_high = 2.5e9 from (0:inf);
    parameter real bias_resistance = 5e3 from (0:inf);

    // Per case and frequency: input admittance at RFIN (S), RFOUT and TESTOUT over the voltage behind the pair,
    // noise parameters at RFIN (dB, ohm, S, S) and the buffer's own noise at TESTOUT (V^2/Hz)
    parameter real input_conductance_normal_low = 0.02;
    parameter real input_susceptance_normal_low = 0;
    parameter real rfout_gain_real_normal_low = 0;
    parameter real rfout_gain_imag_normal_low = 0;
    parameter real testout_gain_real_normal_low = 0;
    parameter real testout_gain_imag_normal_low = 0;
    parameter real fmin_db_normal_low = 1 from [0:inf);
    parameter real rn_normal_low = 10 from (0:inf);
    parameter real gopt_normal_low = 0.02 from (0:inf);
    parameter real bopt_normal_low = 0;
    parameter real buffer_noise_normal_low = 0 from [0:inf);
    parameter real input_conductance_normal_mid = 0.02;
    parameter real input_susceptance_normal_mid = 0;
    parameter real rfout_gain_real_normal_mid = 0;
    parameter real rfout_gain_imag_normal_mid = 0;
    parameter real testout_gain_real_normal_mid = 0;
    parameter real testout_gain_imag_normal_mid = 0;
    parameter real fmin_db_normal_mid = 1 from [0:inf);
    parameter real rn_normal_mid = 10 from (0:inf);
    parameter real gopt_normal_mid = 0.02 from (0:inf);
    parameter real bopt_normal_mid = 0;
    parameter real buffer_noise_normal_mid = 0 from [0:inf);
    parameter real input_conductance_normal_high = 0.02;
    parameter real input_susceptance_normal_high = 0;
    parameter real rfout_gain_real_normal_high = 0;
    parameter real rfout_gain_imag_normal_high = 0;
    parameter real testout_gain_real_normal_high = 0;
    parameter real testout_gain_imag_normal_high = 0;
    parameter real fmin_db_normal_high = 1 from [0:inf);
    parameter real rn_normal_high = 10 from (0:inf);
    parameter real gopt_normal_high = 0.02 from (0:inf);
    parameter real bopt_normal_high = 0;
    parameter real buffer_noise_normal_high = 0 from [0:inf);

    parameter real input_conductance_state0_low = 0.02;
    parameter real input_susceptance_state0_low = 0;
    parameter real rfout_gain_real_state0_low = 0;
    parameter real rfout_gain_imag_state0_low = 0;
    parameter real testout_gain_real_state0_low = 0;
    parameter real testout_gain_imag_state0_low = 0;
    parameter real fmin_db_state0_low = 1 from [0:inf);
    parameter real rn_state0_low = 10 from (0:inf);
    parameter real gopt_state0_low = 0.02 from (0:inf);
    parameter real bopt_state0_low = 0;
    parameter real buffer_noise_state0_low = 0 from [0:inf);
    parameter real input_conductance_state0_mid = 0.02;
    parameter real input_susceptance_state0_mid = 0;
    parameter real rfout_gain_real_state0_mid = 0;
    parameter real rfout_gain_imag_state0_mid = 0;
    parameter real testout_gain_real_state0_mid = 0;
    parameter real testout_gain_imag_state0_mid = 0;
    parameter real fmin_db_state0_mid = 1 from [0:inf);
    parameter real rn_state0_mid = 10 from (0:inf);
    parameter real gopt_state0_mid = 0.02 from (0:inf);
    parameter real bopt_state0_mid = 0;
    parameter real buffer_noise_state0_mid = 0 from [0:inf);
    parameter real input_conductance_state0_high = 0.02;
    parameter real input_susceptance_state0_high = 0;
    parameter real rfout_gain_real_state0_high = 0;
    parameter real rfout_gain_imag_state0_high = 0;
    parameter real testout_gain_real_state0_high = 0;
    parameter real testout_gain_imag_state0_high = 0;
    parameter real fmin_db_state0_high = 1 from [0:inf);
    parameter real rn_state0_high = 10 from (0:inf);
    parameter real gopt_state0_high = 0.02 from (0:inf);
    parameter real bopt_state0_high = 0;
    parameter real buffer_noise_state0_high = 0 from [0:inf);

    parameter real input_conductance_state1_low = 0.02;
    parameter real input_susceptance_state1_low = 0;
    parameter real rfout_gain_real_state1_low = 0;
    parameter real rfout_gain_imag_state1_low = 0;
    parameter real testout_gain_real_state1_low = 0;
    parameter real testout_gain_imag_state1_low = 0;
    parameter real fmin_db_state1_low = 1 from [0:inf);
    parameter real rn_state1_low = 10 from (0:inf);
    parameter real gopt_state1_low = 0.02 from (0:inf);
    parameter real bopt_state1_low = 0;
    parameter real buffer_noise_state1_low = 0 from [0:inf);
    parameter real input_conductance_state1_mid = 0.02;
    parameter real input_susceptance_state1_mid = 0;
    parameter real rfout_gain_real_state1_mid = 0;
    parameter real rfout_gain_imag_state1_mid = 0;
    parameter real testout_gain_real_state1_mid = 0;
    parameter real testout_gain_imag_state1_mid = 0;
    parameter real fmin_db_state1_mid = 1 from [0:inf);
    parameter real rn_state1_mid = 10 from (0:inf);
    parameter real gopt_state1_mid = 0.02 from (0:inf);
    parameter real bopt_state1_mid = 0;
    parameter real buffer_noise_state1_mid = 0 from [0:inf);
    parameter real input_conductance_state1_high = 0.02;
    parameter real input_susceptance_state1_high = 0;
    parameter real rfout_gain_real_state1_high = 0;
    parameter real rfout_gain_imag_state1_high = 0;
    parameter real testout_gain_real_state1_high = 0;
    parameter real testout_gain_imag_state1_high = 0;
    parameter real fmin_db_state1_high = 1 from [0:inf);
    parameter real rn_state1_high = 10 from (0:inf);
    parameter real gopt_state1_high = 0.02 from (0:inf);
    parameter real bopt_state1_high = 0;
    parameter real buffer_noise_state1_high = 0 from [0:inf);

    parameter real input_conductance_state2_low = 0.02;
    parameter real input_susceptance_state2_low = 0;
    parameter real rfout_gain_real_state2_low = 0;
    parameter real rfout_gain_imag_state2_low = 0;
    parameter real testout_gain_real_state2_low = 0;
    parameter real testout_gain_imag_state2_low = 0;
    parameter real fmin_db_state2_low = 1 from [0:inf);
    parameter real rn_state2_low = 10 from (0:inf);
    parameter real gopt_state2_low = 0.02 from (0:inf);
    parameter real bopt_state2_low = 0;
    parameter real buffer_noise_state2_low = 0 from [0:inf);
    parameter real input_conductance_state2_mid = 0.02;
    parameter real input_susceptance_state2_mid = 0;
    parameter real rfout_gain_real_state2_mid = 0;
    parameter real rfout_gain_imag_state2_mid = 0;
    parameter real testout_gain_real_state2_mid = 0;
    parameter real testout_gain_imag_state2_mid = 0;
    parameter real fmin_db_state2_mid = 1 from [0:inf);
    parameter real rn_state2_mid = 10 from (0:inf);
    parameter real gopt_state2_mid = 0.02 from (0:inf);
    parameter real bopt_state2_mid = 0;
    parameter real buffer_noise_state2_mid = 0 from [0:inf);
    parameter real input_conductance_state2_high = 0.02;
    parameter real input_susceptance_state2_high = 0;
    parameter real rfout_gain_real_state2_high = 0;
    parameter real rfout_gain_imag_state2_high = 0;
    parameter real testout_gain_real_state2_high = 0;
    parameter real testout_gain_imag_state2_high = 0;
    parameter real fmin_db_state2_high = 1 from [0:inf);
    parameter real rn_state2_high = 10 from (0:inf);
    parameter real gopt_state2_high = 0.02 from (0:inf);
    parameter real bopt_state2_high = 0;
    parameter real buffer_noise_state2_high = 0 from [0:inf);

    parameter real input_conductance_state3_low = 0.02;
    parameter real input_susceptance_state3_low = 0;
    parameter real rfout_gain_real_state3_low = 0;
    parameter real rfout_gain_imag_state3_low = 0;
    parameter real testout_gain_real_state3_low = 0;
    parameter real testout_gain_imag_state3_low = 0;
    parameter real fmin_db_state3_low = 1 from [0:inf);
    parameter real rn_state3_low = 10 from (0:inf);
    parameter real gopt_state3_low = 0.02 from (0:inf);
    parameter real bopt_state3_low = 0;
    parameter real buffer_noise_state3_low = 0 from [0:inf);
    parameter real input_conductance_state3_mid = 0.02;
    parameter real input_susceptance_state3_mid = 0;
    parameter real rfout_gain_real_state3_mid = 0;
    parameter real rfout_gain_imag_state3_mid = 0;
    parameter real testout_gain_real_state3_mid = 0;
    parameter real testout_gain_imag_state3_mid = 0;
    parameter real fmin_db_state3_mid = 1 from [0:inf);
    parameter real rn_state3_mid = 10 from (0:inf);
    parameter real gopt_state3_mid = 0.02 from (0:inf);
    parameter real bopt_state3_mid = 0;
    parameter real buffer_noise_state3_mid = 0 from [0:inf);
    parameter real input_conductance_state3_high = 0.02;
    parameter real input_susceptance_state3_high = 0;
    parameter real rfout_gain_real_state3_high = 0;
    parameter real rfout_gain_imag_state3_high = 0;
    parameter real testout_gain_real_state3_high = 0;
    parameter real testout_gain_imag_state3_high = 0;
    parameter real fmin_db_state3_high = 1 from [0:inf);
    parameter real rn_state3_high = 10 from (0:inf);
    parameter real gopt_state3_high = 0.02 from (0:inf);
    parameter real bopt_state3_high = 0;
    parameter real buffer_noise_state3_high = 0 from [0:inf);

    parameter real input_conductance_state4_low = 0.02;
    parameter real input_susceptance_state4_low = 0;
    parameter real rfout_gain_real_state4_low = 0;
    parameter real rfout_gain_imag_state4_low = 0;
    parameter real testout_gain_real_state4_low = 0;
    parameter real testout_gain_imag_state4_low = 0;
    parameter real fmin_db_state4_low = 1 from [0:inf);
    parameter real rn_state4_low = 10 from (0:inf);
    parameter real gopt_state4_low = 0.02 from (0:inf);
    parameter real bopt_state4_low = 0;
    parameter real buffer_noise_state4_low = 0 from [0:inf);
    parameter real input_conductance_state4_mid = 0.02;
    parameter real input_susceptance_state4_mid = 0;
    parameter real rfout_gain_real_state4_mid = 0;
    parameter real rfout_gain_imag_state4_mid = 0;
    parameter real testout_gain_real_state4_mid = 0;
    parameter real testout_gain_imag_state4_mid = 0;
    parameter real fmin_db_state4_mid = 1 from [0:inf);
    parameter real rn_state4_mid = 10 from (0:inf);
    parameter real gopt_state4_mid = 0.02 from (0:inf);
    parameter real bopt_state4_mid = 0;
    parameter real buffer_noise_state4_mid = 0 from [0:inf);
    parameter real input_conductance_state4_high = 0.02;
    parameter real input_susceptance_state4_high = 0;
    parameter real rfout_gain_real_state4_high = 0;
    parameter real rfout_gain_imag_state4_high = 0;
    parameter real testout_gain_real_state4_high = 0;
    parameter real testout_gain_imag_state4_high = 0;
    parameter real fmin_db_state4_high = 1 from [0:inf);
    parameter real rn_state4_high = 10 from (0:inf);
    parameter real gopt_state4_high = 0.02 from (0:inf);
    parameter real bopt_state4_high = 0;
    parameter real buffer_noise_state4_high = 0 from [0:inf);

    parameter real input_conductance_state5_low = 0.02;
    parameter real input_susceptance_state5_low = 0;
    parameter real rfout_gain_real_state5_low = 0;
    parameter real rfout_gain_imag_state5_low = 0;
    parameter real testout_gain_real_state5_low = 0;
    parameter real testout_gain_imag_state5_low = 0;
    parameter real fmin_db_state5_low = 1 from [0:inf);
    parameter real rn_state5_low = 10 from (0:inf);
    parameter real gopt_state5_low = 0.02 from (0:inf);
    parameter real bopt_state5_low = 0;
    parameter real buffer_noise_state5_low = 0 from [0:inf);
    parameter real input_conductance_state5_mid = 0.02;
    parameter real input_susceptance_state5_mid = 0;
    parameter real rfout_gain_real_state5_mid = 0;
    parameter real rfout_gain_imag_state5_mid = 0;
    parameter real testout_gain_real_state5_mid = 0;
    parameter real testout_gain_imag_state5_mid = 0;
    parameter real fmin_db_state5_mid = 1 from [0:inf);
    parameter real rn_state5_mid = 10 from (0:inf);
    parameter real gopt_state5_mid = 0.02 from (0:inf);
    parameter real bopt_state5_mid = 0;
    parameter real buffer_noise_state5_mid = 0 from [0:inf);
    parameter real input_conductance_state5_high = 0.02;
    parameter real input_susceptance_state5_high = 0;
    parameter real rfout_gain_real_state5_high = 0;
    parameter real rfout_gain_imag_state5_high = 0;
    parameter real testout_gain_real_state5_high = 0;
    parameter real testout_gain_imag_state5_high = 0;
    parameter real fmin_db_state5_high = 1 from [0:inf);
    parameter real rn_state5_high = 10 from (0:inf);
    parameter real gopt_state5_high = 0.02 from (0:inf);
    parameter real bopt_state5_high = 0;
    parameter real buffer_noise_state5_high = 0 from [0:inf);

    localparam real t0 = 290.0;

    integer selected;
    real half, omega0, u_low, u_mid, u_high, x_low, x_mid, x_high;
    real input_conductance_low, input_susceptance_low, rfout_gain_real_low, rfout_gain_imag_low, testout_gain_real_low, testout_gain_imag_low, input_conductance_mid, input_susceptance_mid, rfout_gain_real_mid, rfout_gain_imag_mid, testout_gain_real_mid, testout_gain_imag_mid, input_conductance_high, input_susceptance_high, rfout_gain_real_high, rfout_gain_imag_high, testout_gain_real_high, testout_gain_imag_high;
    real fmin_db_low, rn_low, gopt_low, bopt_low, buffer_noise_low, fmin_db_mid, rn_mid, gopt_mid, bopt_mid, buffer_noise_mid, fmin_db_high, rn_high, gopt_high, bopt_high, buffer_noise_high;
    real gcor_low, bcor_low, gu_low, alpha_low, gamma_low, delta_low, gcor_mid, bcor_mid, gu_mid, alpha_mid, gamma_mid, delta_mid, gcor_high, bcor_high, gu_high, alpha_high, gamma_high, delta_high;
    real yin_e0, yin_e1, yin_e2, yin_o0, yin_o1, yin_o2, arf_e0, arf_e1, arf_e2, arf_o0, arf_o1, arf_o2, atest_e0, atest_e1, atest_e2, atest_o0, atest_o1, atest_o2, beta_e0, beta_e1, beta_e2, beta_o0, beta_o1, beta_o2;
    real alpha_e0, alpha_e1, alpha_e2, gamma_e0, gamma_e1, gamma_e2, delta_e0, delta_e1, delta_e2;

    // one of seven values, -1 for normal mode
    analog function real pick;
        input index, normal, state0, state1, state2, state3, state4, state5;
        integer index;
        real normal, state0, state1, state2, state3, state4, state5;
        case (index)
            0: pick = state0;
            1: pick = state1;
            2: pick = state2;
            3: pick = state3;
            4: pick = state4;
            5: pick = state5;
            default: pick = normal;
        endcase
    endfunction

    // coefficient of u^k in the quadratic through (u_low, y_low), (u_mid, y_mid) and (u_high, y_high)
    analog function real lagrange;
        input k, y_low, y_mid, y_high, u_low, u_mid, u_high;
        integer k;
        real y_low, y_mid, y_high, u_low, u_mid, u_high;
        real d_low, d_mid, d_high;
        begin
            d_low = (u_low - u_mid) * (u_low - u_high);
            d_mid = (u_mid - u_low) * (u_mid - u_high);
            d_high = (u_high - u_low) * (u_high - u_mid);
            case (k)
                0: lagrange = y_low * u_mid * u_high / d_low + y_mid * u_low * u_high / d_mid
                    + y_high * u_low * u_mid / d_high;
                1: lagrange = -(y_low * (u_mid + u_high) / d_low + y_mid * (u_low + u_high) / d_mid
                    + y_high * (u_low + u_mid) / d_high);
                default: lagrange = y_low / d_low + y_mid / d_mid + y_high / d_high;
            endcase
        end
    endfunction

    analog begin
        omega0 = 2 * `M_PI * frequency_mid;
        x_low = frequency_low / frequency_mid;
        x_mid = 1;
        x_high = frequency_high / frequency_mid;
        u_low = 1 - x_low * x_low;
        u_mid = 0;
        u_high = 1 - x_high * x_high;

        // case from the logic inputs, lowest arm first
        half = 0.5 * V(vdd, vss);
        selected = 0;
        if (V(arm5, vss) > half) selected = 5;
        if (V(arm4, vss) > half) selected = 4;
        if (V(arm3, vss) > half) selected = 3;
        if (V(arm2, vss) > half) selected = 2;
        if (V(arm1, vss) > half) selected = 1;
        if (V(test_en, vss) <= half) selected = -1;

        // figures of that case
        input_conductance_low = pick(selected, input_conductance_normal_low, input_conductance_state0_low, input_conductance_state1_low, input_conductance_state2_low, input_conductance_state3_low, input_conductance_state4_low, input_conductance_state5_low);
        input_susceptance_low = pick(selected, input_susceptance_normal_low, input_susceptance_state0_low, input_susceptance_state1_low, input_susceptance_state2_low, input_susceptance_state3_low, input_susceptance_state4_low, input_susceptance_state5_low);
        rfout_gain_real_low = pick(selected, rfout_gain_real_normal_low, rfout_gain_real_state0_low, rfout_gain_real_state1_low, rfout_gain_real_state2_low, rfout_gain_real_state3_low, rfout_gain_real_state4_low, rfout_gain_real_state5_low);
        rfout_gain_imag_low = pick(selected, rfout_gain_imag_normal_low, rfout_gain_imag_state0_low, rfout_gain_imag_state1_low, rfout_gain_imag_state2_low, rfout_gain_imag_state3_low, rfout_gain_imag_state4_low, rfout_gain_imag_state5_low);
        testout_gain_real_low = pick(selected, testout_gain_real_normal_low, testout_gain_real_state0_low, testout_gain_real_state1_low, testout_gain_real_state2_low, testout_gain_real_state3_low, testout_gain_real_state4_low, testout_gain_real_state5_low);
        testout_gain_imag_low = pick(selected, testout_gain_imag_normal_low, testout_gain_imag_state0_low, testout_gain_imag_state1_low, testout_gain_imag_state2_low, testout_gain_imag_state3_low, testout_gain_imag_state4_low, testout_gain_imag_state5_low);
        fmin_db_low = pick(selected, fmin_db_normal_low, fmin_db_state0_low, fmin_db_state1_low, fmin_db_state2_low, fmin_db_state3_low, fmin_db_state4_low, fmin_db_state5_low);
        rn_low = pick(selected, rn_normal_low, rn_state0_low, rn_state1_low, rn_state2_low, rn_state3_low, rn_state4_low, rn_state5_low);
        gopt_low = pick(selected, gopt_normal_low, gopt_state0_low, gopt_state1_low, gopt_state2_low, gopt_state3_low, gopt_state4_low, gopt_state5_low);
        bopt_low = pick(selected, bopt_normal_low, bopt_state0_low, bopt_state1_low, bopt_state2_low, bopt_state3_low, bopt_state4_low, bopt_state5_low);
        buffer_noise_low = pick(selected, buffer_noise_normal_low, buffer_noise_state0_low, buffer_noise_state1_low, buffer_noise_state2_low, buffer_noise_state3_low, buffer_noise_state4_low, buffer_noise_state5_low);
        input_conductance_mid = pick(selected, input_conductance_normal_mid, input_conductance_state0_mid, input_conductance_state1_mid, input_conductance_state2_mid, input_conductance_state3_mid, input_conductance_state4_mid, input_conductance_state5_mid);
        input_susceptance_mid = pick(selected, input_susceptance_normal_mid, input_susceptance_state0_mid, input_susceptance_state1_mid, input_susceptance_state2_mid, input_susceptance_state3_mid, input_susceptance_state4_mid, input_susceptance_state5_mid);
        rfout_gain_real_mid = pick(selected, rfout_gain_real_normal_mid, rfout_gain_real_state0_mid, rfout_gain_real_state1_mid, rfout_gain_real_state2_mid, rfout_gain_real_state3_mid, rfout_gain_real_state4_mid, rfout_gain_real_state5_mid);
        rfout_gain_imag_mid = pick(selected, rfout_gain_imag_normal_mid, rfout_gain_imag_state0_mid, rfout_gain_imag_state1_mid, rfout_gain_imag_state2_mid, rfout_gain_imag_state3_mid, rfout_gain_imag_state4_mid, rfout_gain_imag_state5_mid);
        testout_gain_real_mid = pick(selected, testout_gain_real_normal_mid, testout_gain_real_state0_mid, testout_gain_real_state1_mid, testout_gain_real_state2_mid, testout_gain_real_state3_mid, testout_gain_real_state4_mid, testout_gain_real_state5_mid);
        testout_gain_imag_mid = pick(selected, testout_gain_imag_normal_mid, testout_gain_imag_state0_mid, testout_gain_imag_state1_mid, testout_gain_imag_state2_mid, testout_gain_imag_state3_mid, testout_gain_imag_state4_mid, testout_gain_imag_state5_mid);
        fmin_db_mid = pick(selected, fmin_db_normal_mid, fmin_db_state0_mid, fmin_db_state1_mid, fmin_db_state2_mid, fmin_db_state3_mid, fmin_db_state4_mid, fmin_db_state5_mid);
        rn_mid = pick(selected, rn_normal_mid, rn_state0_mid, rn_state1_mid, rn_state2_mid, rn_state3_mid, rn_state4_mid, rn_state5_mid);
        gopt_mid = pick(selected, gopt_normal_mid, gopt_state0_mid, gopt_state1_mid, gopt_state2_mid, gopt_state3_mid, gopt_state4_mid, gopt_state5_mid);
        bopt_mid = pick(selected, bopt_normal_mid, bopt_state0_mid, bopt_state1_mid, bopt_state2_mid, bopt_state3_mid, bopt_state4_mid, bopt_state5_mid);
        buffer_noise_mid = pick(selected, buffer_noise_normal_mid, buffer_noise_state0_mid, buffer_noise_state1_mid, buffer_noise_state2_mid, buffer_noise_state3_mid, buffer_noise_state4_mid, buffer_noise_state5_mid);
        input_conductance_high = pick(selected, input_conductance_normal_high, input_conductance_state0_high, input_conductance_state1_high, input_conductance_state2_high, input_conductance_state3_high, input_conductance_state4_high, input_conductance_state5_high);
        input_susceptance_high = pick(selected, input_susceptance_normal_high, input_susceptance_state0_high, input_susceptance_state1_high, input_susceptance_state2_high, input_susceptance_state3_high, input_susceptance_state4_high, input_susceptance_state5_high);
        rfout_gain_real_high = pick(selected, rfout_gain_real_normal_high, rfout_gain_real_state0_high, rfout_gain_real_state1_high, rfout_gain_real_state2_high, rfout_gain_real_state3_high, rfout_gain_real_state4_high, rfout_gain_real_state5_high);
        rfout_gain_imag_high = pick(selected, rfout_gain_imag_normal_high, rfout_gain_imag_state0_high, rfout_gain_imag_state1_high, rfout_gain_imag_state2_high, rfout_gain_imag_state3_high, rfout_gain_imag_state4_high, rfout_gain_imag_state5_high);
        testout_gain_real_high = pick(selected, testout_gain_real_normal_high, testout_gain_real_state0_high, testout_gain_real_state1_high, testout_gain_real_state2_high, testout_gain_real_state3_high, testout_gain_real_state4_high, testout_gain_real_state5_high);
        testout_gain_imag_high = pick(selected, testout_gain_imag_normal_high, testout_gain_imag_state0_high, testout_gain_imag_state1_high, testout_gain_imag_state2_high, testout_gain_imag_state3_high, testout_gain_imag_state4_high, testout_gain_imag_state5_high);
        fmin_db_high = pick(selected, fmin_db_normal_high, fmin_db_state0_high, fmin_db_state1_high, fmin_db_state2_high, fmin_db_state3_high, fmin_db_state4_high, fmin_db_state5_high);
        rn_high = pick(selected, rn_normal_high, rn_state0_high, rn_state1_high, rn_state2_high, rn_state3_high, rn_state4_high, rn_state5_high);
        gopt_high = pick(selected, gopt_normal_high, gopt_state0_high, gopt_state1_high, gopt_state2_high, gopt_state3_high, gopt_state4_high, gopt_state5_high);
        bopt_high = pick(selected, bopt_normal_high, bopt_state0_high, bopt_state1_high, bopt_state2_high, bopt_state3_high, bopt_state4_high, bopt_state5_high);
        buffer_noise_high = pick(selected, buffer_noise_normal_high, buffer_noise_state0_high, buffer_noise_state1_high, buffer_noise_state2_high, buffer_noise_state3_high, buffer_noise_state4_high, buffer_noise_state5_high);

        // noise pair: en = alpha na, in = Ycor en + iu = beta na + gamma nb, with alpha^2 = 4 k T0 Rn and gamma^2 = 4 k T0 Gu
        gcor_low = (pow(10, fmin_db_low / 10) - 1) / (2 * rn_low) - gopt_low;
        bcor_low = -bopt_low;
        gu_low = max(rn_low * (gopt_low * gopt_low - gcor_low * gcor_low), 0);
        alpha_low = sqrt(4 * `P_K * t0 * rn_low);
        gamma_low = sqrt(4 * `P_K * t0 * gu_low);
        delta_low = sqrt(buffer_noise_low);

        gcor_mid = (pow(10, fmin_db_mid / 10) - 1) / (2 * rn_mid) - gopt_mid;
        bcor_mid = -bopt_mid;
        gu_mid = max(rn_mid * (gopt_mid * gopt_mid - gcor_mid * gcor_mid), 0);
        alpha_mid = sqrt(4 * `P_K * t0 * rn_mid);
        gamma_mid = sqrt(4 * `P_K * t0 * gu_mid);
        delta_mid = sqrt(buffer_noise_mid);

        gcor_high = (pow(10, fmin_db_high / 10) - 1) / (2 * rn_high) - gopt_high;
        bcor_high = -bopt_high;
        gu_high = max(rn_high * (gopt_high * gopt_high - gcor_high * gcor_high), 0);
        alpha_high = sqrt(4 * `P_K * t0 * rn_high);
        gamma_high = sqrt(4 * `P_K * t0 * gu_high);
        delta_high = sqrt(buffer_noise_high);

        // interpolating coefficients of each figure
        yin_e0 = lagrange(0, input_conductance_low, input_conductance_mid, input_conductance_high, u_low, u_mid, u_high);
        yin_e1 = lagrange(1, input_conductance_low, input_conductance_mid, input_conductance_high, u_low, u_mid, u_high);
        yin_e2 = lagrange(2, input_conductance_low, input_conductance_mid, input_conductance_high, u_low, u_mid, u_high);
        yin_o0 = lagrange(0, input_susceptance_low / x_low, input_susceptance_mid / x_mid, input_susceptance_high / x_high, u_low, u_mid, u_high);
        yin_o1 = lagrange(1, input_susceptance_low / x_low, input_susceptance_mid / x_mid, input_susceptance_high / x_high, u_low, u_mid, u_high);
        yin_o2 = lagrange(2, input_susceptance_low / x_low, input_susceptance_mid / x_mid, input_susceptance_high / x_high, u_low, u_mid, u_high);
        arf_e0 = lagrange(0, rfout_gain_real_low, rfout_gain_real_mid, rfout_gain_real_high, u_low, u_mid, u_high);
        arf_e1 = lagrange(1, rfout_gain_real_low, rfout_gain_real_mid, rfout_gain_real_high, u_low, u_mid, u_high);
        arf_e2 = lagrange(2, rfout_gain_real_low, rfout_gain_real_mid, rfout_gain_real_high, u_low, u_mid, u_high);
        arf_o0 = lagrange(0, rfout_gain_imag_low / x_low, rfout_gain_imag_mid / x_mid, rfout_gain_imag_high / x_high, u_low, u_mid, u_high);
        arf_o1 = lagrange(1, rfout_gain_imag_low / x_low, rfout_gain_imag_mid / x_mid, rfout_gain_imag_high / x_high, u_low, u_mid, u_high);
        arf_o2 = lagrange(2, rfout_gain_imag_low / x_low, rfout_gain_imag_mid / x_mid, rfout_gain_imag_high / x_high, u_low, u_mid, u_high);
        atest_e0 = lagrange(0, testout_gain_real_low, testout_gain_real_mid, testout_gain_real_high, u_low, u_mid, u_high);
        atest_e1 = lagrange(1, testout_gain_real_low, testout_gain_real_mid, testout_gain_real_high, u_low, u_mid, u_high);
        atest_e2 = lagrange(2, testout_gain_real_low, testout_gain_real_mid, testout_gain_real_high, u_low, u_mid, u_high);
        atest_o0 = lagrange(0, testout_gain_imag_low / x_low, testout_gain_imag_mid / x_mid, testout_gain_imag_high / x_high, u_low, u_mid, u_high);
        atest_o1 = lagrange(1, testout_gain_imag_low / x_low, testout_gain_imag_mid / x_mid, testout_gain_imag_high / x_high, u_low, u_mid, u_high);
        atest_o2 = lagrange(2, testout_gain_imag_low / x_low, testout_gain_imag_mid / x_mid, testout_gain_imag_high / x_high, u_low, u_mid, u_high);
        beta_e0 = lagrange(0, gcor_low * alpha_low, gcor_mid * alpha_mid, gcor_high * alpha_high, u_low, u_mid, u_high);
        beta_e1 = lagrange(1, gcor_low * alpha_low, gcor_mid * alpha_mid, gcor_high * alpha_high, u_low, u_mid, u_high);
        beta_e2 = lagrange(2, gcor_low * alpha_low, gcor_mid * alpha_mid, gcor_high * alpha_high, u_low, u_mid, u_high);
        beta_o0 = lagrange(0, bcor_low * alpha_low / x_low, bcor_mid * alpha_mid / x_mid, bcor_high * alpha_high / x_high, u_low, u_mid, u_high);
        beta_o1 = lagrange(1, bcor_low * alpha_low / x_low, bcor_mid * alpha_mid / x_mid, bcor_high * alpha_high / x_high, u_low, u_mid, u_high);
        beta_o2 = lagrange(2, bcor_low * alpha_low / x_low, bcor_mid * alpha_mid / x_mid, bcor_high * alpha_high / x_high, u_low, u_mid, u_high);
        alpha_e0 = lagrange(0, alpha_low, alpha_mid, alpha_high, u_low, u_mid, u_high);
        alpha_e1 = lagrange(1, alpha_low, alpha_mid, alpha_high, u_low, u_mid, u_high);
        alpha_e2 = lagrange(2, alpha_low, alpha_mid, alpha_high, u_low, u_mid, u_high);
        gamma_e0 = lagrange(0, gamma_low, gamma_mid, gamma_high, u_low, u_mid, u_high);
        gamma_e1 = lagrange(1, gamma_low, gamma_mid, gamma_high, u_low, u_mid, u_high);
        gamma_e2 = lagrange(2, gamma_low, gamma_mid, gamma_high, u_low, u_mid, u_high);
        delta_e0 = lagrange(0, delta_low, delta_mid, delta_high, u_low, u_mid, u_high);
        delta_e1 = lagrange(1, delta_low, delta_mid, delta_high, u_low, u_mid, u_high);
        delta_e2 = lagrange(2, delta_low, delta_mid, delta_high, u_low, u_mid, u_high);

        // Chains of each signal x: x_d = D x, x_u = u x, x_ud = D u x, x_uu = u^2 x and x_uud = D u^2 x,
        // with D = (d/dt)/omega0 and u = 1 + D^2, each on a node of its own with 1 ohm to VSS.
        // Every branch names vss, because a ddt term on a node taken against the implicit ground
        // dropped out of ngspice's .noise in our known-answer test.
        I(inner_d, vss) <+ V(inner_d, vss) - ddt(V(inner, vss)) / omega0;
        I(inner_u, vss) <+ V(inner_u, vss) - V(inner, vss) - ddt(V(inner_d, vss)) / omega0;
        I(inner_ud, vss) <+ V(inner_ud, vss) - ddt(V(inner_u, vss)) / omega0;
        I(inner_uu, vss) <+ V(inner_uu, vss) - V(inner_u, vss) - ddt(V(inner_ud, vss)) / omega0;
        I(inner_uud, vss) <+ V(inner_uud, vss) - ddt(V(inner_uu, vss)) / omega0;
        I(na_d, vss) <+ V(na_d, vss) - ddt(V(na, vss)) / omega0;
        I(na_u, vss) <+ V(na_u, vss) - V(na, vss) - ddt(V(na_d, vss)) / omega0;
        I(na_ud, vss) <+ V(na_ud, vss) - ddt(V(na_u, vss)) / omega0;
        I(na_uu, vss) <+ V(na_uu, vss) - V(na_u, vss) - ddt(V(na_ud, vss)) / omega0;
        I(na_uud, vss) <+ V(na_uud, vss) - ddt(V(na_uu, vss)) / omega0;
        I(nb_d, vss) <+ V(nb_d, vss) - ddt(V(nb, vss)) / omega0;
        I(nb_u, vss) <+ V(nb_u, vss) - V(nb, vss) - ddt(V(nb_d, vss)) / omega0;
        I(nb_ud, vss) <+ V(nb_ud, vss) - ddt(V(nb_u, vss)) / omega0;
        I(nb_uu, vss) <+ V(nb_uu, vss) - V(nb_u, vss) - ddt(V(nb_ud, vss)) / omega0;
        I(nc_d, vss) <+ V(nc_d, vss) - ddt(V(nc, vss)) / omega0;
        I(nc_u, vss) <+ V(nc_u, vss) - V(nc, vss) - ddt(V(nc_d, vss)) / omega0;
        I(nc_ud, vss) <+ V(nc_ud, vss) - ddt(V(nc_u, vss)) / omega0;
        I(nc_uu, vss) <+ V(nc_uu, vss) - V(nc_u, vss) - ddt(V(nc_ud, vss)) / omega0;

        // white sources of 1 V^2/Hz
        I(na, vss) <+ V(na, vss);
        I(na, vss) <+ white_noise(1, "na");
        I(nb, vss) <+ V(nb, vss);
        I(nb, vss) <+ white_noise(1, "nb");
        I(nc, vss) <+ V(nc, vss);
        I(nc, vss) <+ white_noise(1, "buffer");

        // en in series with RFIN
        V(rfin, inner) <+ alpha_e0 * V(na, vss) + alpha_e1 * V(na_u, vss) + alpha_e2 * V(na_uu, vss);

        // in = beta na + gamma nb in shunt behind it
        I(inner, vss) <+ beta_e0 * V(na, vss) + beta_e1 * V(na_u, vss) + beta_e2 * V(na_uu, vss)
            + beta_o0 * V(na_d, vss) + beta_o1 * V(na_ud, vss) + beta_o2 * V(na_uud, vss)
            + gamma_e0 * V(nb, vss) + gamma_e1 * V(nb_u, vss) + gamma_e2 * V(nb_uu, vss);

        // input admittance
        I(inner, vss) <+ yin_e0 * V(inner, vss) + yin_e1 * V(inner_u, vss) + yin_e2 * V(inner_uu, vss)
            + yin_o0 * V(inner_d, vss) + yin_o1 * V(inner_ud, vss) + yin_o2 * V(inner_uud, vss);

        // outputs
        V(rfout, vss) <+ arf_e0 * V(inner, vss) + arf_e1 * V(inner_u, vss) + arf_e2 * V(inner_uu, vss)
            + arf_o0 * V(inner_d, vss) + arf_o1 * V(inner_ud, vss) + arf_o2 * V(inner_uud, vss);
        V(testout, vss) <+ atest_e0 * V(inner, vss) + atest_e1 * V(inner_u, vss) + atest_e2 * V(inner_uu, vss)
            + atest_o0 * V(inner_d, vss) + atest_o1 * V(inner_ud, vss) + atest_o2 * V(inner_uud, vss)
            + delta_e0 * V(nc, vss) + delta_e1 * V(nc_u, vss) + delta_e2 * V(nc_uu, vss);

        // bias input
        I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
    end
endmodule
