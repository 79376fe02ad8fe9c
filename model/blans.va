// The BLANS model holds one set of small-signal figures at 2.44 GHz for normal mode and for each of the six test
// states, and picks the case from TEST_EN and the arm inputs at half the supply. The input is a correlated noise
// pair (en in series, in = Ycor en + iu in shunt) ahead of a noiseless input admittance, and both outputs are ideal
// voltage sources driven from the voltage behind the pair. Every susceptance and every quadrature gain is a ddt
// term scaled by 1/omega0, so it is exact at 2.44 GHz and scales with frequency elsewhere.

`include "constants.vams"
`include "disciplines.vams"

module blans(rfin, rfout, testout, ibias, test_en, arm1, arm2, arm3, arm4, arm5, vdd, vss);
    inout rfin, rfout, testout, ibias, test_en, arm1, arm2, arm3, arm4, arm5, vdd, vss;
    electrical rfin, rfout, testout, ibias, test_en, arm1, arm2, arm3, arm4, arm5, vdd, vss;
    electrical inner, pair;

    parameter real frequency = 2.44e9 from (0:inf);
    parameter real bias_resistance = 5e3 from (0:inf);

    // Per case: input admittance at RFIN (S), RFOUT and TESTOUT over the voltage behind the pair, noise
    // parameters at RFIN (dB, ohm, S, S) and the buffer's own noise at TESTOUT (V^2/Hz)
    parameter real input_conductance_normal = 0.02;
    parameter real input_susceptance_normal = 0;
    parameter real rfout_gain_real_normal = 0;
    parameter real rfout_gain_imag_normal = 0;
    parameter real testout_gain_real_normal = 0;
    parameter real testout_gain_imag_normal = 0;
    parameter real fmin_db_normal = 1 from [0:inf);
    parameter real rn_normal = 10 from (0:inf);
    parameter real gopt_normal = 0.02 from (0:inf);
    parameter real bopt_normal = 0;
    parameter real buffer_noise_normal = 0 from [0:inf);

    parameter real input_conductance_state0 = 0.02;
    parameter real input_susceptance_state0 = 0;
    parameter real rfout_gain_real_state0 = 0;
    parameter real rfout_gain_imag_state0 = 0;
    parameter real testout_gain_real_state0 = 0;
    parameter real testout_gain_imag_state0 = 0;
    parameter real fmin_db_state0 = 1 from [0:inf);
    parameter real rn_state0 = 10 from (0:inf);
    parameter real gopt_state0 = 0.02 from (0:inf);
    parameter real bopt_state0 = 0;
    parameter real buffer_noise_state0 = 0 from [0:inf);

    parameter real input_conductance_state1 = 0.02;
    parameter real input_susceptance_state1 = 0;
    parameter real rfout_gain_real_state1 = 0;
    parameter real rfout_gain_imag_state1 = 0;
    parameter real testout_gain_real_state1 = 0;
    parameter real testout_gain_imag_state1 = 0;
    parameter real fmin_db_state1 = 1 from [0:inf);
    parameter real rn_state1 = 10 from (0:inf);
    parameter real gopt_state1 = 0.02 from (0:inf);
    parameter real bopt_state1 = 0;
    parameter real buffer_noise_state1 = 0 from [0:inf);

    parameter real input_conductance_state2 = 0.02;
    parameter real input_susceptance_state2 = 0;
    parameter real rfout_gain_real_state2 = 0;
    parameter real rfout_gain_imag_state2 = 0;
    parameter real testout_gain_real_state2 = 0;
    parameter real testout_gain_imag_state2 = 0;
    parameter real fmin_db_state2 = 1 from [0:inf);
    parameter real rn_state2 = 10 from (0:inf);
    parameter real gopt_state2 = 0.02 from (0:inf);
    parameter real bopt_state2 = 0;
    parameter real buffer_noise_state2 = 0 from [0:inf);

    parameter real input_conductance_state3 = 0.02;
    parameter real input_susceptance_state3 = 0;
    parameter real rfout_gain_real_state3 = 0;
    parameter real rfout_gain_imag_state3 = 0;
    parameter real testout_gain_real_state3 = 0;
    parameter real testout_gain_imag_state3 = 0;
    parameter real fmin_db_state3 = 1 from [0:inf);
    parameter real rn_state3 = 10 from (0:inf);
    parameter real gopt_state3 = 0.02 from (0:inf);
    parameter real bopt_state3 = 0;
    parameter real buffer_noise_state3 = 0 from [0:inf);

    parameter real input_conductance_state4 = 0.02;
    parameter real input_susceptance_state4 = 0;
    parameter real rfout_gain_real_state4 = 0;
    parameter real rfout_gain_imag_state4 = 0;
    parameter real testout_gain_real_state4 = 0;
    parameter real testout_gain_imag_state4 = 0;
    parameter real fmin_db_state4 = 1 from [0:inf);
    parameter real rn_state4 = 10 from (0:inf);
    parameter real gopt_state4 = 0.02 from (0:inf);
    parameter real bopt_state4 = 0;
    parameter real buffer_noise_state4 = 0 from [0:inf);

    parameter real input_conductance_state5 = 0.02;
    parameter real input_susceptance_state5 = 0;
    parameter real rfout_gain_real_state5 = 0;
    parameter real rfout_gain_imag_state5 = 0;
    parameter real testout_gain_real_state5 = 0;
    parameter real testout_gain_imag_state5 = 0;
    parameter real fmin_db_state5 = 1 from [0:inf);
    parameter real rn_state5 = 10 from (0:inf);
    parameter real gopt_state5 = 0.02 from (0:inf);
    parameter real bopt_state5 = 0;
    parameter real buffer_noise_state5 = 0 from [0:inf);

    localparam real t0 = 290.0;

    integer selected;
    real half, omega0, fmin, gcor, bcor, gu;
    real input_conductance, input_susceptance, rfout_gain_real, rfout_gain_imag;
    real testout_gain_real, testout_gain_imag, fmin_db, rn, gopt, bopt, buffer_noise;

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

    analog begin
        omega0 = 2 * `M_PI * frequency;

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
        input_conductance = pick(selected, input_conductance_normal, input_conductance_state0, input_conductance_state1, input_conductance_state2,
            input_conductance_state3, input_conductance_state4, input_conductance_state5);
        input_susceptance = pick(selected, input_susceptance_normal, input_susceptance_state0, input_susceptance_state1, input_susceptance_state2,
            input_susceptance_state3, input_susceptance_state4, input_susceptance_state5);
        rfout_gain_real = pick(selected, rfout_gain_real_normal, rfout_gain_real_state0, rfout_gain_real_state1, rfout_gain_real_state2,
            rfout_gain_real_state3, rfout_gain_real_state4, rfout_gain_real_state5);
        rfout_gain_imag = pick(selected, rfout_gain_imag_normal, rfout_gain_imag_state0, rfout_gain_imag_state1, rfout_gain_imag_state2,
            rfout_gain_imag_state3, rfout_gain_imag_state4, rfout_gain_imag_state5);
        testout_gain_real = pick(selected, testout_gain_real_normal, testout_gain_real_state0, testout_gain_real_state1, testout_gain_real_state2,
            testout_gain_real_state3, testout_gain_real_state4, testout_gain_real_state5);
        testout_gain_imag = pick(selected, testout_gain_imag_normal, testout_gain_imag_state0, testout_gain_imag_state1, testout_gain_imag_state2,
            testout_gain_imag_state3, testout_gain_imag_state4, testout_gain_imag_state5);
        fmin_db = pick(selected, fmin_db_normal, fmin_db_state0, fmin_db_state1, fmin_db_state2,
            fmin_db_state3, fmin_db_state4, fmin_db_state5);
        rn = pick(selected, rn_normal, rn_state0, rn_state1, rn_state2,
            rn_state3, rn_state4, rn_state5);
        gopt = pick(selected, gopt_normal, gopt_state0, gopt_state1, gopt_state2,
            gopt_state3, gopt_state4, gopt_state5);
        bopt = pick(selected, bopt_normal, bopt_state0, bopt_state1, bopt_state2,
            bopt_state3, bopt_state4, bopt_state5);
        buffer_noise = pick(selected, buffer_noise_normal, buffer_noise_state0, buffer_noise_state1, buffer_noise_state2,
            buffer_noise_state3, buffer_noise_state4, buffer_noise_state5);

        // noise pair from Fmin, Rn and Yopt
        fmin = pow(10, fmin_db / 10);
        gcor = (fmin - 1) / (2 * rn) - gopt;
        bcor = -bopt;
        gu = rn * (gopt * gopt - gcor * gcor);

        // en on its own node, 1 V per A
        // Every branch names vss, because a ddt term on a node taken against the implicit ground
        // dropped out of ngspice's .noise in our known-answer test.
        I(pair, vss) <+ V(pair, vss);
        I(pair, vss) <+ white_noise(4 * `P_K * t0 * rn, "en");
        V(rfin, inner) <+ V(pair, vss);

        // in = Ycor en + iu
        I(inner, vss) <+ gcor * V(pair, vss) + ddt(bcor / omega0 * V(pair, vss));
        I(inner, vss) <+ white_noise(4 * `P_K * t0 * gu, "iu");

        // input admittance
        I(inner, vss) <+ input_conductance * V(inner, vss) + ddt(input_susceptance / omega0 * V(inner, vss));

        // outputs
        V(rfout, vss) <+ rfout_gain_real * V(inner, vss) + ddt(rfout_gain_imag / omega0 * V(inner, vss));
        V(testout, vss) <+ testout_gain_real * V(inner, vss) + ddt(testout_gain_imag / omega0 * V(inner, vss))
            + white_noise(buffer_noise, "buffer");

        // bias input
        I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
    end
endmodule
