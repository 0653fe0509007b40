// RODOC phase-domain model: octet spacing, detector and comparator, conversion gain; no carrier
`include "constants.vams"
`include "disciplines.vams"

module rodoc_phase(code0, code1, code2, code3, sel0, sel1, swap, det_en, prf, lo_swing, cmp, err, gain);
    input code0, code1, code2, code3, sel0, sel1, swap, det_en, prf, lo_swing;
    output cmp, err, gain;
    electrical code0, code1, code2, code3, sel0, sel1, swap, det_en, prf, lo_swing, cmp, err, gain;
    electrical filtered;

    // logic levels and code pins (a code pin sits at code/12 of vlogic)
    parameter real vlogic = 1.2 from (0:inf);
    parameter real codes = 12 from (0:inf);

    // 45-degree lines: lag behind their nominal place (deg) at mid-scale, step a code (deg), bow (deg a code squared)
    parameter real lag0 = 0, lag1 = 0, lag2 = 0, lag3 = 0;
    parameter real step0 = 1, step1 = 1, step2 = 1, step3 = 1 from (0:inf);
    parameter real bow0 = 0, bow1 = 0, bow2 = 0, bow3 = 0;
    // 0-degree lines 0, 2, 4 and 6: lag behind their nominal place (deg)
    parameter real zero0 = 0, zero2 = 0, zero4 = 0, zero6 = 0;

    // detector: slope at the comparator input (V/deg), offset after the products (V, swapped by swap),
    // selector and port delay that the swap does not cancel (deg), filter time constant (s)
    parameter real det_gain = 5e-3 from (0:inf);
    parameter real offset0 = 0, offset1 = 0, offset2 = 0, offset3 = 0;
    parameter real skew0 = 0, skew1 = 0, skew2 = 0, skew3 = 0;
    parameter real det_tau = 10e-9 from (0:inf);
    // comparator: input at which cmp is half way (V), width of its transition (V)
    parameter real cmp_width = 0.2e-3 from (0:inf);

    // conversion gain: small-signal gain (dB) at the LO swing swing_ref (kT/q); about swing_ref the
    // drive moves by swing_slope*L + swing_curvature*L^2 dB with L = ln(swing/swing_ref), and below
    // swing_knee it falls as the fourth power of the swing; input-referred limit (dBm of available
    // power) and sharpness of the compression (Rapp's p: 1 soft, large a hard limit)
    parameter real cg0 = -3 from (-inf:inf);
    parameter real swing_ref = 8 from (0:inf);
    parameter real swing_knee = 7 from (0:inf);
    parameter real swing_slope = 20 from (-inf:inf);
    parameter real swing_curvature = 0 from (-inf:inf);
    parameter real psat_dbm = -14 from (-inf:inf);
    parameter real psat_sharpness = 3 from (0:inf);

    real code[0:3], lag[0:3], gap_low[0:3], gap_high[0:3], adder_err[0:3];
    real sign_swap, enabled, selected, target, worst, coherence, swing, swing_log, drive_db, amplitude, compression;
    integer k;

    analog function real level;
        input x, high;
        real x, high;
        level = 0.5 * (1 + tanh(20 * (x / high - 0.5)));
    endfunction

    analog begin
        code[0] = codes * V(code0) / vlogic;
        code[1] = codes * V(code1) / vlogic;
        code[2] = codes * V(code2) / vlogic;
        code[3] = codes * V(code3) / vlogic;

        // lag of each 45-degree line against code
        lag[0] = lag0 + step0 * (code[0] - codes / 2) + bow0 * pow(code[0] - codes / 2, 2);
        lag[1] = lag1 + step1 * (code[1] - codes / 2) + bow1 * pow(code[1] - codes / 2, 2);
        lag[2] = lag2 + step2 * (code[2] - codes / 2) + bow2 * pow(code[2] - codes / 2, 2);
        lag[3] = lag3 + step3 * (code[3] - codes / 2) + bow3 * pow(code[3] - codes / 2, 2);

        // gap errors: 0-degree line 2k to 45-degree line 2k+1, and on to line 2k+2
        gap_low[0] = lag[0] - zero0;  gap_high[0] = zero2 - lag[0];
        gap_low[1] = lag[1] - zero2;  gap_high[1] = zero4 - lag[1];
        gap_low[2] = lag[2] - zero4;  gap_high[2] = zero6 - lag[2];
        gap_low[3] = lag[3] - zero6;  gap_high[3] = zero0 - lag[3];

        // worst adder, with its sign
        worst = 0;
        for (k = 0; k < 4; k = k + 1) begin
            adder_err[k] = abs(gap_low[k]) >= abs(gap_high[k]) ? gap_low[k] : gap_high[k];
            if (abs(adder_err[k]) > abs(worst))
                worst = adder_err[k];
        end
        V(err) <+ worst;

        // detector: the products of the selected 45-degree line with its neighbours, low-passed
        sign_swap = 1 - 2 * level(V(swap), vlogic);
        enabled = level(V(det_en), vlogic);
        selected = level(V(sel0), vlogic) + 2 * level(V(sel1), vlogic);
        target = 0;
        for (k = 0; k < 4; k = k + 1) begin
            if (abs(selected - k) < 0.5)
                target = enabled * (sign_swap * det_gain * (gap_high[k] - gap_low[k] + (k == 0 ? skew0 : k == 1 ? skew1 : k == 2 ? skew2 : skew3))
                                    + (k == 0 ? offset0 : k == 1 ? offset1 : k == 2 ? offset2 : offset3));
        end
        I(filtered) <+ V(filtered) - target;
        I(filtered) <+ ddt(det_tau * V(filtered));

        // comparator: cmp is high while the 0-to-45 gap is the smaller
        V(cmp) <+ vlogic * 0.5 * (1 + tanh(V(filtered) / cmp_width));

        // conversion gain: the fourth LO harmonic of the octet adds the lines' fourth-harmonic
        // phases, so a spacing error e costs cos(4e). The swing is clamped above zero because
        // Newton's first iterate has every node at 0 V, and the product is clamped for spacing
        // errors past 22.5 degrees, where the octet no longer adds.
        coherence = 0;
        for (k = 0; k < 4; k = k + 1)
            coherence = coherence + (cos(4 * gap_low[k] * `M_PI / 180) + cos(4 * gap_high[k] * `M_PI / 180)) / 8;
        swing = max(V(lo_swing), 1e-3);
        swing_log = ln(max(swing, swing_knee) / swing_ref);
        drive_db = swing_slope * swing_log + swing_curvature * swing_log * swing_log + 80 * log(min(swing / swing_knee, 1));
        amplitude = pow(10, (V(prf) - psat_dbm) / 20);
        compression = pow(1 + pow(amplitude, 2 * psat_sharpness), -0.5 / psat_sharpness);
        V(gain) <+ cg0 + drive_db + 20 * log(max(coherence * compression, 1e-9));
    end
endmodule
