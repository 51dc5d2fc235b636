// electrode current of the hamstim macro

`include "constants.vams"
`include "disciplines.vams"

module hamstim_model(ELEC, RET, VDDD, AMP5, AMP4, AMP3, AMP2, AMP1, AMP0,
                     TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CATH, ANOD, SHORT);
    inout ELEC, RET;
    input VDDD, AMP5, AMP4, AMP3, AMP2, AMP1, AMP0, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CATH, ANOD, SHORT;
    electrical ELEC, RET, VDDD, AMP5, AMP4, AMP3, AMP2, AMP1, AMP0;
    electrical TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, CATH, ANOD, SHORT;
    electrical lag_c, lag_a;

    // phase gains against the nominal lsb, at full scale and their change towards code 0
    parameter real lsb = 2e-3 / 63 from (0:inf);
    parameter real gain_cath = 1.0 from (0:inf);
    parameter real gain_anod = 1.0 from (0:inf);
    parameter real droop_cath = 0.0;
    parameter real droop_anod = 0.0;

    // offset against trim code: value at code 0, step and curvature
    parameter real offset = 0.0;
    parameter real trim_step = 64.5e-9;
    parameter real trim_bow = 0.0;

    // compliance: output conductance about RET, and a knee at each end of the range
    parameter real slope_cath = 0.0;
    parameter real slope_anod = 0.0;
    parameter real edge_cath = -1.2;
    parameter real edge_anod = 1.2;
    parameter real knee_cath = 0.05 from (0:inf);
    parameter real knee_anod = 0.05 from (0:inf);

    // phase enables: lag at the start and at the end of each phase
    parameter real start_cath = 30e-9 from (0:inf);
    parameter real end_cath = 30e-9 from (0:inf);
    parameter real start_anod = 30e-9 from (0:inf);
    parameter real end_anod = 30e-9 from (0:inf);

    // electrode short
    parameter real short_on = 95 from (0:inf);
    parameter real short_off = 1e12 from (0:inf);
    parameter real sharpness = 0.02 from (0:inf);

    real supply, code, trim_code, sign, magnitude, cath, anod, shorted;
    real vout, loss_c, loss_a, tau_c, tau_a;

    analog function real level;
        input volts, supply, sharpness;
        real volts, supply, sharpness;
        level = 0.5 * (1 + tanh((volts - supply / 2) / (sharpness * supply)));
    endfunction

    analog begin
        supply = max(V(VDDD), 0.1);

        // control inputs, decoded without events
        code = 32 * level(V(AMP5), supply, sharpness) + 16 * level(V(AMP4), supply, sharpness)
             + 8 * level(V(AMP3), supply, sharpness) + 4 * level(V(AMP2), supply, sharpness)
             + 2 * level(V(AMP1), supply, sharpness) + level(V(AMP0), supply, sharpness);
        sign = 1 - 2 * level(V(TRIM5), supply, sharpness);
        magnitude = 16 * level(V(TRIM4), supply, sharpness) + 8 * level(V(TRIM3), supply, sharpness)
                  + 4 * level(V(TRIM2), supply, sharpness) + 2 * level(V(TRIM1), supply, sharpness)
                  + level(V(TRIM0), supply, sharpness);
        trim_code = sign * magnitude;
        shorted = level(V(SHORT), supply, sharpness);
        cath = level(V(CATH), supply, sharpness) * (1 - level(V(ANOD), supply, sharpness)) * (1 - shorted);
        anod = level(V(ANOD), supply, sharpness) * (1 - level(V(CATH), supply, sharpness)) * (1 - shorted);

        // compliance loss near each end of the output range
        vout = V(ELEC, RET);
        loss_c = (1 + slope_cath * vout) * (1 - exp(-max(vout - edge_cath, 0) / knee_cath));
        loss_a = (1 - slope_anod * vout) * (1 - exp(-max(edge_anod - vout, 0) / knee_anod));

        // phase enables through a first-order lag, with its own time constant on each edge, so a phase
        // delivers its current for its width less the start lag plus the end lag
        tau_c = end_cath + (start_cath - end_cath) * 0.5 * (1 + tanh((cath - V(lag_c)) / 0.01));
        tau_a = end_anod + (start_anod - end_anod) * 0.5 * (1 + tanh((anod - V(lag_a)) / 0.01));
        I(lag_c) <+ V(lag_c) - cath;
        I(lag_c) <+ tau_c * ddt(V(lag_c));
        I(lag_a) <+ V(lag_a) - anod;
        I(lag_a) <+ tau_a * ddt(V(lag_a));

        // current out of ELEC is positive (anodic)
        I(RET, ELEC) <+ V(lag_a) * gain_anod * lsb * code * (1 + droop_anod * (63 - code) / 63) * loss_a
                       - V(lag_c) * gain_cath * lsb * code * (1 + droop_cath * (63 - code) / 63) * loss_c
                       + offset + trim_step * trim_code + trim_bow * trim_code * trim_code;
        I(ELEC, RET) <+ vout * (shorted / short_on + (1 - shorted) / short_off);
    end
endmodule
