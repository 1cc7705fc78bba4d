// Rubiqa behavioural model

`include "constants.vams"
`include "disciplines.vams"

module rubiqa(rf_in, out_p, out_n, vcc, gnd, iref, i_sign, i_mag2, i_mag1, i_mag0,
              q_sign, q_mag2, q_mag1, q_mag0);

    inout rf_in, out_p, out_n, vcc, gnd, iref;
    input i_sign, i_mag2, i_mag1, i_mag0, q_sign, q_mag2, q_mag1, q_mag0;
    electrical rf_in, out_p, out_n, vcc, gnd, iref;
    electrical i_sign, i_mag2, i_mag1, i_mag0, q_sign, q_mag2, q_mag1, q_mag0;
    electrical input_series, input_shunt, sense, allpass_i, allpass_q, lag_i, lag_q, pole_i, pole_q;

    // Input impedance, series form, fitted at 60 GHz
    parameter real r_in = 50 from (0:inf);                  // ohm
    parameter real l_in = 0 from [0:inf);                   // H
    parameter real c_in = 1e-9 from (0:inf);                // F

    // Input noise and compression
    parameter real noise_in = 1e-9 from [0:inf);            // V/sqrt(Hz), at rf_in
    parameter real v_compress = 0.3 from (0:inf);           // V, tanh limit of the input voltage

    // Quadrature split and the two paths
    parameter real f_split = 60e9 from (0:inf);             // Hz, where the split is exactly 90 degrees
    parameter real phase_imbalance = 0 from (-90:90);       // deg, Q against I, less 90, at f_split
    parameter real amplitude_imbalance = 0 from (-20:20);   // dB, Q over I, at f_split
    parameter real delay_i = 0 from [0:inf);                // s, I path
    parameter real delay_q = 0 from [0:inf);                // s, Q path
    parameter real tau_i = 0 from [0:inf);                  // s, one-pole time constant of the I path
    parameter real tau_q = 0 from [0:inf);                  // s, one-pole time constant of the Q path
    parameter real gain = 1 from (0:inf);                   // V/V, output EMF per input volt at full steering, at f_split

    // Predistorted quad control of each magnitude, in units of 2 VT, and its insertion phase (deg)
    parameter real control_i0 = 0.0 from [0:inf);
    parameter real control_i1 = 0.1257 from [0:inf);
    parameter real control_i2 = 0.2554 from [0:inf);
    parameter real control_i3 = 0.3942 from [0:inf);
    parameter real control_i4 = 0.5493 from [0:inf);
    parameter real control_i5 = 0.7332 from [0:inf);
    parameter real control_i6 = 0.973 from [0:inf);
    parameter real control_i7 = 1.354 from [0:inf);
    parameter real control_q0 = 0.0 from [0:inf);
    parameter real control_q1 = 0.1257 from [0:inf);
    parameter real control_q2 = 0.2554 from [0:inf);
    parameter real control_q3 = 0.3942 from [0:inf);
    parameter real control_q4 = 0.5493 from [0:inf);
    parameter real control_q5 = 0.7332 from [0:inf);
    parameter real control_q6 = 0.973 from [0:inf);
    parameter real control_q7 = 1.354 from [0:inf);
    parameter real phase_i0 = 0 from [-180:180];
    parameter real phase_i1 = 0 from (-90:90);
    parameter real phase_i2 = 0 from (-90:90);
    parameter real phase_i3 = 0 from (-90:90);
    parameter real phase_i4 = 0 from (-90:90);
    parameter real phase_i5 = 0 from (-90:90);
    parameter real phase_i6 = 0 from (-90:90);
    parameter real phase_i7 = 0 from (-90:90);
    parameter real phase_q0 = 0 from [-180:180];
    parameter real phase_q1 = 0 from (-90:90);
    parameter real phase_q2 = 0 from (-90:90);
    parameter real phase_q3 = 0 from (-90:90);
    parameter real phase_q4 = 0 from (-90:90);
    parameter real phase_q5 = 0 from (-90:90);
    parameter real phase_q6 = 0 from (-90:90);
    parameter real phase_q7 = 0 from (-90:90);

    // Pins and output stage
    parameter real v_level = 0.1 from (0:inf);              // V, width of a code pin's threshold
    parameter real r_out = 100 from (0:inf);                // ohm, differential
    parameter real v_drop = 0.6 from [0:inf);               // V, output common mode below vcc
    parameter real r_iref = 9e3 from (0:inf);               // ohm, iref pin to gnd

    real half_supply, s_i, b_i2, b_i1, b_i0, s_q, b_q2, b_q1, b_q0;
    real control_i, control_q, phase_i, phase_q, weight_i, weight_q;
    real v_in, v_limited, split_i, split_q, in_phase, quadrature, angle_i, angle_q, rotated_i, rotated_q;
    real omega_split, shift_i, shift_q, loss_i, loss_q, delayed_i, delayed_q;
    real emf, i_bias;

    analog begin
        // Read the code pins against half the supply
        half_supply = V(vcc, gnd) / 2;
        s_i = 0.5 * (1 + tanh((V(i_sign, gnd) - half_supply) / v_level));
        b_i2 = 0.5 * (1 + tanh((V(i_mag2, gnd) - half_supply) / v_level));
        b_i1 = 0.5 * (1 + tanh((V(i_mag1, gnd) - half_supply) / v_level));
        b_i0 = 0.5 * (1 + tanh((V(i_mag0, gnd) - half_supply) / v_level));
        s_q = 0.5 * (1 + tanh((V(q_sign, gnd) - half_supply) / v_level));
        b_q2 = 0.5 * (1 + tanh((V(q_mag2, gnd) - half_supply) / v_level));
        b_q1 = 0.5 * (1 + tanh((V(q_mag1, gnd) - half_supply) / v_level));
        b_q0 = 0.5 * (1 + tanh((V(q_mag0, gnd) - half_supply) / v_level));

        // Control and insertion phase of each path, blended between the magnitudes by the bit levels
        control_i = (1 - b_i2) * ((1 - b_i1) * ((1 - b_i0) * control_i0 + b_i0 * control_i1)
                                  + b_i1 * ((1 - b_i0) * control_i2 + b_i0 * control_i3))
                    + b_i2 * ((1 - b_i1) * ((1 - b_i0) * control_i4 + b_i0 * control_i5)
                              + b_i1 * ((1 - b_i0) * control_i6 + b_i0 * control_i7));
        control_q = (1 - b_q2) * ((1 - b_q1) * ((1 - b_q0) * control_q0 + b_q0 * control_q1)
                                  + b_q1 * ((1 - b_q0) * control_q2 + b_q0 * control_q3))
                    + b_q2 * ((1 - b_q1) * ((1 - b_q0) * control_q4 + b_q0 * control_q5)
                              + b_q1 * ((1 - b_q0) * control_q6 + b_q0 * control_q7));
        phase_i = (1 - b_i2) * ((1 - b_i1) * ((1 - b_i0) * phase_i0 + b_i0 * phase_i1)
                                + b_i1 * ((1 - b_i0) * phase_i2 + b_i0 * phase_i3))
                  + b_i2 * ((1 - b_i1) * ((1 - b_i0) * phase_i4 + b_i0 * phase_i5)
                            + b_i1 * ((1 - b_i0) * phase_i6 + b_i0 * phase_i7));
        phase_q = (1 - b_q2) * ((1 - b_q1) * ((1 - b_q0) * phase_q0 + b_q0 * phase_q1)
                                + b_q1 * ((1 - b_q0) * phase_q2 + b_q0 * phase_q3))
                  + b_q2 * ((1 - b_q1) * ((1 - b_q0) * phase_q4 + b_q0 * phase_q5)
                            + b_q1 * ((1 - b_q0) * phase_q6 + b_q0 * phase_q7));

        // Input impedance
        I(rf_in, input_series) <+ V(rf_in, input_series) / r_in;
        V(input_series, input_shunt) <+ l_in * ddt(I(input_series, input_shunt));
        I(input_shunt, gnd) <+ c_in * ddt(V(input_shunt, gnd));

        // Input noise, added to the voltage that the paths see
        V(sense, rf_in) <+ white_noise(noise_in * noise_in, "input");

        // Compress the input
        v_in = V(sense, gnd);
        v_limited = v_compress * tanh(v_in / v_compress);

        // Split into I and Q with two first-order all-passes, whose phases
        // differ by 90 degrees at f_split and stay flat to second order around it
        split_i = tan(3 * `M_PI / 8) / (2 * `M_PI * f_split);
        split_q = 1 / (tan(3 * `M_PI / 8) * 2 * `M_PI * f_split);
        I(allpass_i, gnd) <+ V(allpass_i, gnd) - v_limited;
        I(allpass_i, gnd) <+ split_i * ddt(V(allpass_i, gnd));
        I(allpass_q, gnd) <+ V(allpass_q, gnd) - v_limited;
        I(allpass_q, gnd) <+ split_q * ddt(V(allpass_q, gnd));
        in_phase = 2 * V(allpass_i, gnd) - v_limited;
        quadrature = 2 * V(allpass_q, gnd) - v_limited;

        // Phase lag and gain of each path's delay and pole at f_split. They are
        // taken out below, so that the imbalance, the insertion phases and the
        // gain hold exactly at f_split and the filters only shape the band.
        omega_split = 2 * `M_PI * f_split;
        shift_i = 2 * atan(omega_split * delay_i / 2) + atan(omega_split * tau_i);
        shift_q = 2 * atan(omega_split * delay_q / 2) + atan(omega_split * tau_q);
        loss_i = sqrt(1 + pow(omega_split * tau_i, 2));
        loss_q = sqrt(1 + pow(omega_split * tau_q, 2));

        // Rotate each path by its code's insertion phase, and Q also by the imbalance
        angle_i = phase_i * `M_PI / 180 + shift_i;
        angle_q = (phase_imbalance + phase_q) * `M_PI / 180 + shift_q;
        rotated_i = in_phase * cos(angle_i) + quadrature * sin(angle_i);
        rotated_q = quadrature * cos(angle_q) - in_phase * sin(angle_q);

        // Delay each path with a first-order all-pass
        I(lag_i, gnd) <+ V(lag_i, gnd) - rotated_i;
        I(lag_i, gnd) <+ delay_i / 2 * ddt(V(lag_i, gnd));
        I(lag_q, gnd) <+ V(lag_q, gnd) - rotated_q;
        I(lag_q, gnd) <+ delay_q / 2 * ddt(V(lag_q, gnd));
        delayed_i = 2 * V(lag_i, gnd) - rotated_i;
        delayed_q = 2 * V(lag_q, gnd) - rotated_q;

        // One pole in each path
        I(pole_i, gnd) <+ V(pole_i, gnd) - delayed_i;
        I(pole_i, gnd) <+ tau_i * ddt(V(pole_i, gnd));
        I(pole_q, gnd) <+ V(pole_q, gnd) - delayed_q;
        I(pole_q, gnd) <+ tau_q * ddt(V(pole_q, gnd));

        // Quad gain, a tanh of the control, negative with the sign pin high
        weight_i = (1 - 2 * s_i) * tanh(control_i) * loss_i;
        weight_q = (1 - 2 * s_q) * tanh(control_q) * loss_q * pow(10, amplitude_imbalance / 20);

        // Sum both paths into the differential output source
        emf = gain * (weight_i * V(pole_i, gnd) + weight_q * V(pole_q, gnd));
        i_bias = v_drop / (r_out / 2);
        I(vcc, out_p) <+ V(vcc, out_p) / (r_out / 2);
        I(vcc, out_n) <+ V(vcc, out_n) / (r_out / 2);
        I(out_p, gnd) <+ i_bias - emf / r_out;
        I(out_n, gnd) <+ i_bias + emf / r_out;

        // Bias reference pin
        I(iref, gnd) <+ V(iref, gnd) / r_iref;
    end
endmodule
