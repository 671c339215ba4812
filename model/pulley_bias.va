// pulley_bias loop model

`include "disciplines.vams"

module pulley_bias_va(VDD, VSS, EN, VPW);
    inout VDD, VSS, EN, VPW;
    electrical VDD, VSS, EN, VPW;
    electrical clock, start, drive, miller, out, lim;

    // Sequencing, in microseconds after EN rises
    parameter real t_bias = 0.2 from (0:inf);
    parameter real t_run = 0.85 from (0:inf);
    parameter real t_close = 0.88 from (0:inf);
    parameter real t_edge = 0.005 from (0:inf);

    // Reference and detector
    // DETECT minus REF at the well voltages 0, 50 mV and so on to 450 mV
    parameter real ref = 0.9;
    parameter real det_000 = 0.14;
    parameter real det_050 = 0.12;
    parameter real det_100 = 0.095;
    parameter real det_150 = 0.055;
    parameter real det_200 = 0.007;
    parameter real det_250 = -0.07;
    parameter real det_300 = -0.18;
    parameter real det_350 = -0.35;
    parameter real det_400 = -0.56;
    parameter real det_450 = -0.82;
    parameter real tau_det = 0.3e-6 from (0:inf);

    // Op-amp
    parameter real gm1 = 28e-6 from (0:inf);
    parameter real itail = 8e-6 from (0:inf);
    parameter real cc = 10e-12 from (0:inf);
    parameter real r1 = 10e6 from (0:inf);
    parameter real cx = 0.2e-12 from (0:inf);
    parameter real gm6 = 1.5e-3 from (0:inf);
    parameter real r6 = 1e6 from (0:inf);
    parameter real i_max = 52e-6 from (0:inf);
    parameter real rz = 8e3 from (0:inf);
    parameter real co = 1e-12 from (0:inf);
    parameter real v_offset = 0.0;
    parameter real v_preset = 0.015;
    parameter real k_preset = 0.03;

    // Limit stage
    parameter real vclamp = 0.387;
    parameter real g_lim = 0.5e-3 from (0:inf);
    parameter real tau_lim = 20e-9 from (0:inf);
    parameter real w_lim = 1e-3 from (0:inf);

    // Hold switch and leakage
    parameter real r_on = 150 from (0:inf);
    parameter real g_off = 1e-12 from [0:inf);
    parameter real i_hold = 1e-12;
    parameter real v_hold = 1.0 from (0:inf);

    // Detector power-up coupling onto the well
    parameter real c_kick = 0 from [0:inf);

    real vdd, half, en_on, seq, biased, running, closed, parked, preset;
    real well, target, detect, error, clamp, i1;
    real i_quiescent, i_copy, i_source, i_sink, drain;

    // Smooth step of x, 0 below and 1 above
    analog function real step;
        input x;
        real x;
        begin
            step = 0.5 * (1.0 + tanh(x));
        end
    endfunction

    // Smooth max(x, 0) whose tail below zero decays exponentially over w
    analog function real knee;
        input x, w;
        real x, w;
        begin
            if (x > 0)
                knee = x + w * ln(1.0 + exp(-x / w));
            else
                knee = w * ln(1.0 + exp(x / w));
        end
    endfunction

    // Degenerated pair, linear up to its tail current
    analog function real limit;
        input x;
        real x;
        begin
            limit = x / pow(1.0 + pow(x, 4), 0.25);
        end
    endfunction

    // Smooth max(x, 0) with rounding width w
    analog function real ramp;
        input x, w;
        real x, w;
        begin
            ramp = 0.5 * (x + sqrt(x * x + w * w));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        half = 0.5 * vdd;

        // EN and the time since it rose, reset while EN is low
        en_on = step((V(EN, VSS) - half) / 0.05);
        I(clock, VSS) <+ ddt(1e-12 * V(clock, VSS));
        I(clock, VSS) <+ -1e-6 * en_on * (1.0 - step(V(clock, VSS) - 50.0));
        I(clock, VSS) <+ 1e-3 * (1.0 - en_on) * V(clock, VSS);
        seq = V(clock, VSS);

        // Block states from the sequence
        biased = step((seq - t_bias) / t_edge);
        running = step((seq - t_run) / t_edge);
        closed = en_on * step((seq - t_close) / t_edge);
        parked = 1.0 - biased;
        preset = biased * (1.0 - running);

        // Detector curve, piecewise linear between its sweep points
        well = V(VPW, VSS);
        target = ref + det_000 + (det_050 - det_000) / 0.05 * well
            + (det_100 - 2 * det_050 + det_000) / 0.05 * ramp(well - 0.05, 2e-3)
            + (det_150 - 2 * det_100 + det_050) / 0.05 * ramp(well - 0.10, 2e-3)
            + (det_200 - 2 * det_150 + det_100) / 0.05 * ramp(well - 0.15, 2e-3)
            + (det_250 - 2 * det_200 + det_150) / 0.05 * ramp(well - 0.20, 2e-3)
            + (det_300 - 2 * det_250 + det_200) / 0.05 * ramp(well - 0.25, 2e-3)
            + (det_350 - 2 * det_300 + det_250) / 0.05 * ramp(well - 0.30, 2e-3)
            + (det_400 - 2 * det_350 + det_300) / 0.05 * ramp(well - 0.35, 2e-3)
            + (det_450 - 2 * det_400 + det_350) / 0.05 * ramp(well - 0.40, 2e-3);

        // Detector, idling at mid-supply until the bias runs, then settling with tau_det
        // The start term decays on its own, so that the detector follows the well at once.
        I(start, VSS) <+ ddt(1e-12 * V(start, VSS));
        I(start, VSS) <+ 1e-12 / tau_det * biased * V(start, VSS);
        I(start, VSS) <+ 1e-3 * parked * (V(start, VSS) - (half - target));
        detect = target + V(start, VSS);

        // Limit stage, lagging OUT by tau_lim
        // The knee's tail dies out exponentially below vclamp, so the clamp takes no current
        // from the first stage at the regulated well.
        I(lim, VSS) <+ ddt(1e-12 * V(lim, VSS));
        I(lim, VSS) <+ 1e-12 / tau_lim * (V(lim, VSS) - knee(V(out, VSS) - vclamp, w_lim));
        clamp = itail * limit(g_lim * V(lim, VSS) / itail);

        // First stage, slewing at itail / cc, less the current that the clamp steers away
        error = detect - ref - v_offset;
        i1 = itail * limit(gm1 * error / itail) - clamp;
        I(drive, VSS) <+ running * i1 + V(drive, VSS) / r1 + ddt(cx * V(drive, VSS));

        // Miller capacitor and nulling resistor
        I(drive, miller) <+ ddt(cc * V(drive, miller));
        I(miller, out) <+ V(miller, out) / rz;

        // Output stage, class AB
        // The sink's copy grows exponentially with the Miller node, as in weak inversion, and the
        // source carries what the copy leaves of its feed, so the two share i_max at rest.
        i_quiescent = 0.5 * i_max;
        i_copy = i_quiescent * limexp(gm6 * V(drive, VSS) / (2.0 * i_quiescent));
        i_source = ramp(i_max - i_copy, 1e-7);
        drain = 1.0 - limexp(-V(out, VSS) / $vt);
        i_sink = i_copy * drain;
        I(out, VSS) <+ biased * (i_sink - i_source) + V(out, VSS) / r6 + ddt(co * V(out, VSS));

        // Output gate preset where source and sink balance at OUT
        I(drive, VSS) <+ 1e-2 * (1.0 - running) * (V(drive, VSS) - i_max / gm6 * ln(2.0 / (1.0 + ramp(drain, 1e-3))));

        // Park in power-down, follow the held well in preset
        I(out, VSS) <+ 1e-2 * parked * V(out, VSS);
        I(out, VSS) <+ 1e-2 * preset * (V(out, VSS) - V(VPW, VSS) - v_preset - k_preset * (detect - ref));

        // Hold switch, and the leakage of the switch and the detector's well junctions
        I(out, VPW) <+ V(out, VPW) * (closed / r_on + g_off);
        I(VPW, VSS) <+ i_hold * (exp(V(VPW, VSS) / v_hold) - 1.0);
        I(VPW, VSS) <+ -c_kick * ddt(biased * vdd);
    end
endmodule
