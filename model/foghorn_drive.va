`include "disciplines.vams"

module foghorn_drive(i_in, q_in, i_out, q_out);
    inout i_in, q_in, i_out, q_out;
    electrical i_in, q_in, i_out, q_out;

    parameter real gain = 6.4 from (0:inf);
    parameter real vsat = 1.7 from (0:inf);
    parameter real smooth = 2.0 from (0:inf);
    parameter real phase_alpha = 0.0;
    parameter real phase_beta = 0.0 from [0:inf);

    real amplitude_sq, drive_sq, ratio, phase;

    analog begin
        // squared amplitudes, so the law stays smooth through zero drive
        amplitude_sq = V(i_in) * V(i_in) + V(q_in) * V(q_in);
        drive_sq = gain * gain * amplitude_sq / (vsat * vsat);

        // rapp am-am as the ratio of output to input amplitude
        ratio = gain / pow(1.0 + pow(drive_sq, smooth), 1.0 / (2.0 * smooth));

        // saleh am-pm
        phase = phase_alpha * amplitude_sq / (1.0 + phase_beta * amplitude_sq);

        V(i_out) <+ ratio * (V(i_in) * cos(phase) - V(q_in) * sin(phase));
        V(q_out) <+ ratio * (V(i_in) * sin(phase) + V(q_in) * cos(phase));
    end
endmodule
