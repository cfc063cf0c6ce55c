`include "constants.vams"
`include "disciplines.vams"

module impergap(vdd, vss, range, vref, trim_code2, trim_code1, trim_code0);
    inout vdd, vss;
    input range, trim_code2, trim_code1, trim_code0;
    output vref;
    electrical vdd, vss, range, vref, trim_code2, trim_code1, trim_code0;
    electrical level;

    // The fitted defaults are the card of the tt corner, written here by make cards (model/cards.tcl).

    // Q1, the unit PNP, after Tsividis with its current term
    parameter real temperature_fit = 27;
    parameter real current_fit = 1.414213562e-06 from (0:inf);
    parameter real emitter_voltage = 0.688656384;
    parameter real bandgap_voltage = 1.109654368;
    parameter real temperature_exponent = 5.622944885;
    parameter real ideality = 1.013365655;
    parameter real ideality_slope = 2.236311565e-05;
    parameter real ideality_curvature = 2.722387473e-08;

    // excess of the pair's delta VEB over VT ln 8, and its current term
    parameter real excess = 0.0006508734383;
    parameter real excess_slope = 2.88731341e-06;
    parameter real excess_curvature = 4.211138339e-09;
    parameter real excess_current = 3.341324996e-05;
    parameter real excess_current_slope = 6.056154586e-07;
    parameter real excess_current_curvature = 9.91080198e-10;

    // R0 and the ratios of bgr_res
    parameter real resistance = 39738.43022 from (0:inf);
    parameter real resistance_slope = 0.0005001082848;
    parameter real resistance_curvature = 1.204176419e-06;
    parameter real ratio_r1 = 9.996494 from (0:inf);
    parameter real ratio_r3 = 8.252578007 from (0:inf);

    // each range's taps by trim code, as shares of R3 below the tap
    parameter real high_tap0 = 0.9615686598 from (0:1];
    parameter real high_tap1 = 0.9670588513 from (0:1];
    parameter real high_tap2 = 0.9725490427 from (0:1];
    parameter real high_tap3 = 0.9780392342 from (0:1];
    parameter real high_tap4 = 0.9835294256 from (0:1];
    parameter real high_tap5 = 0.9890196171 from (0:1];
    parameter real high_tap6 = 0.9945098085 from (0:1];
    parameter real high_tap7 = 1 from (0:1];
    parameter real low_tap0 = 0.5768179634 from (0:1];
    parameter real low_tap1 = 0.5801270086 from (0:1];
    parameter real low_tap2 = 0.5834360538 from (0:1];
    parameter real low_tap3 = 0.586745099 from (0:1];
    parameter real low_tap4 = 0.5900541442 from (0:1];
    parameter real low_tap5 = 0.5933631894 from (0:1];
    parameter real low_tap6 = 0.5966722346 from (0:1];
    parameter real low_tap7 = 0.5999812798 from (0:1];

    // gain term, output mirror ratio and OTA offset (A over B), each bilinear in T and VDD
    // The supply slope s belongs to both parts, because the OTA's offset moves with VDD far more when hot.
    parameter real supply_fit = 1.8;
    parameter real mirror_ratio = 0.999909867 from (0:inf);
    parameter real mirror_ratio_slope = -2.610760606e-07;
    parameter real mirror_ratio_supply = 0.0001168269249;
    parameter real mirror_ratio_supply_slope = 6.680138047e-07;
    parameter real offset = 1.264353832e-05;
    parameter real offset_slope = -1.351283785e-06;
    parameter real offset_supply = -2.678376961e-05;
    parameter real offset_supply_slope = 2.259356508e-07;

    // start-up, output and supply
    // The start-up time constants come from the circuit after a 1 us ramp, and the threshold and
    // the switch resistance are estimates that bench/model.tcl does not fit.
    parameter real settling_time = 2.768444198e-06 from (0:inf);
    parameter real settling_time_low = 2.356779991e-06 from (0:inf);
    parameter real supply_threshold = 1.4;
    parameter real supply_width = 0.01 from (0:inf);
    parameter real switch_resistance = 20000 from [0:inf);
    parameter real supply_current = 1.623465e-05 from [0:inf);

    real temperature, thermal_voltage, difference, supply_difference, kelvin_fit;
    real ideality_now, excess_now, excess_current_now;
    real resistance_now, gain_now, offset_now;
    real current_ptat, emitter_ptat, delta_emitter, current;
    real range_fraction, bit2, bit1, bit0, high_now, low_now, ratio_now, supply_on, reference;
    integer step;

    analog function real emitter;
        input current_q1, kelvin, kelvin_fit, thermal, bandgap, emitter_fit, exponent, slope_term, current_fit;
        real current_q1, kelvin, kelvin_fit, thermal, bandgap, emitter_fit, exponent, slope_term, current_fit;
        begin
            emitter = bandgap - (bandgap - emitter_fit) * kelvin / kelvin_fit
                - exponent * thermal * ln(kelvin / kelvin_fit)
                + slope_term * thermal * ln(current_q1 / current_fit);
        end
    endfunction

    // tap of the code, each bit weighing the taps of its two values
    analog function real tap;
        input bit2, bit1, bit0, tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7;
        real bit2, bit1, bit0, tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7;
        begin
            tap = (1.0 - bit2) * ((1.0 - bit1) * ((1.0 - bit0) * tap0 + bit0 * tap1) + bit1 * ((1.0 - bit0) * tap2 + bit0 * tap3))
                + bit2 * ((1.0 - bit1) * ((1.0 - bit0) * tap4 + bit0 * tap5) + bit1 * ((1.0 - bit0) * tap6 + bit0 * tap7));
        end
    endfunction

    analog begin
        temperature = $temperature;
        kelvin_fit = temperature_fit + `P_CELSIUS0;
        difference = temperature - kelvin_fit;
        thermal_voltage = `P_K * temperature / `P_Q;

        ideality_now = ideality + ideality_slope * difference + ideality_curvature * difference * difference;
        excess_now = excess + excess_slope * difference + excess_curvature * difference * difference;
        excess_current_now = excess_current + excess_current_slope * difference
            + excess_current_curvature * difference * difference;
        resistance_now = resistance * (1.0 + resistance_slope * difference + resistance_curvature * difference * difference);
        supply_difference = V(vdd, vss) - supply_fit;
        gain_now = mirror_ratio + mirror_ratio_slope * difference
            + (mirror_ratio_supply + mirror_ratio_supply_slope * difference) * supply_difference;
        offset_now = offset + offset_slope * difference
            + (offset_supply + offset_supply_slope * difference) * supply_difference;

        // I_PTAT = (delta VEB(I_PTAT, T) - offset) / R0(T)
        // The current term of delta VEB is small, so a few fixed-point steps converge.
        current_ptat = thermal_voltage * ln(8.0) / resistance_now;
        for (step = 0; step < 6; step = step + 1) begin
            delta_emitter = thermal_voltage * ln(8.0) + excess_now + excess_current_now * ln(current_ptat / current_fit);
            current_ptat = max((delta_emitter - offset_now) / resistance_now, 1e-9);
        end

        // I = I_PTAT + VEB(I_PTAT, T) / R1(T)
        emitter_ptat = emitter(current_ptat, temperature, kelvin_fit, thermal_voltage, bandgap_voltage,
            emitter_voltage, temperature_exponent, ideality_now, current_fit);
        current = current_ptat + emitter_ptat / (ratio_r1 * resistance_now);

        // VREF = k(RANGE, code) g(T, VDD) R3(T) I
        // RANGE and each code pin read 1 above half the supply, over the same 50 mV as a smooth step.
        reference = gain_now * ratio_r3 * resistance_now * current;
        range_fraction = 0.5 * (1.0 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / 0.05));
        bit2 = 0.5 * (1.0 + tanh((V(trim_code2, vss) - 0.5 * V(vdd, vss)) / 0.05));
        bit1 = 0.5 * (1.0 + tanh((V(trim_code1, vss) - 0.5 * V(vdd, vss)) / 0.05));
        bit0 = 0.5 * (1.0 + tanh((V(trim_code0, vss) - 0.5 * V(vdd, vss)) / 0.05));
        high_now = tap(bit2, bit1, bit0, high_tap0, high_tap1, high_tap2, high_tap3, high_tap4, high_tap5, high_tap6, high_tap7);
        low_now = tap(bit2, bit1, bit0, low_tap0, low_tap1, low_tap2, low_tap3, low_tap4, low_tap5, low_tap6, low_tap7);
        ratio_now = low_now + (high_now - low_now) * range_fraction;

        // top of R3, settling to first order once the supply is up
        supply_on = 0.5 * (1.0 + tanh((V(vdd, vss) - supply_threshold) / supply_width));
        I(level, vss) <+ V(level, vss) - supply_on * reference;
        // The time constant follows RANGE outside ddt, so a RANGE change does not kick the top of R3.
        I(level, vss) <+ (settling_time_low + (settling_time - settling_time_low) * range_fraction) * ddt(V(level, vss));

        // The mirror feeds R3 as a current source, so VREF sees the part of R3 below it,
        // and a RANGE change settles with that resistance alone.
        I(vref, vss) <+ (V(vref, vss) - ratio_now * V(level, vss)) / (ratio_now * ratio_r3 * resistance_now + switch_resistance);
        I(vdd, vss) <+ supply_on * supply_current;
    end
endmodule
