`timescale 1ps / 1fs

// LC VCO: a cubic in vtune for each bank code over the fitted window, straight beyond it, and a drift over
// temperature that depends on vtune. Kvco is negative, and a higher code lowers the frequency.
module bq_vco_model (
    input logic [2:0] band
);
    import bq_model_pkg::*;

    real v_low, v_high, temp_fit;
    real poly[8][4];
    real drift[3];
    real center_hz[8];

    // Bench controls
    real temperature;
    real kvco_scale = 1.0;
    real offset_ppm = 0.0;

    initial begin
        v_low = get("vco_v_low");
        v_high = get("vco_v_high");
        temp_fit = get("temp");
        temperature = temp_fit;
        for (int code = 0; code < 8; code++)
            for (int k = 0; k < 4; k++)
                poly[code][k] = get("vco_poly", code, k);
        for (int code = 0; code < 8; code++)
            center_hz[code] = cubic(code, (v_low + v_high) / 2.0);
        for (int k = 0; k < 3; k++)
            drift[k] = get("vco_drift_poly", k);
    end

    function automatic real cubic(int code, real v);
        return ((poly[code][3] * v + poly[code][2]) * v + poly[code][1]) * v + poly[code][0];
    endfunction

    function automatic real cubic_slope(int code, real v);
        return (3.0 * poly[code][3] * v + 2.0 * poly[code][2]) * v + poly[code][1];
    endfunction

    function automatic real curve(int code, real v);
        if (v < v_low)
            return cubic(code, v_low) + cubic_slope(code, v_low) * (v - v_low);
        if (v > v_high)
            return cubic(code, v_high) + cubic_slope(code, v_high) * (v - v_high);
        return cubic(code, v);
    endfunction

    // Frequency in Hz and its slope in Hz/V at v, left in hz and hz_per_volt. The gain scale acts about
    // mid-window.
    real hz, hz_per_volt;

    function automatic void tune(real v);
        int code;
        real held, at_held, slope_at_held, center, warming, scale;
        code = $isunknown(band) ? 0 : band;
        held = v < v_low ? v_low : v > v_high ? v_high : v;
        at_held = ((poly[code][3] * held + poly[code][2]) * held + poly[code][1]) * held + poly[code][0];
        slope_at_held = (3.0 * poly[code][3] * held + 2.0 * poly[code][2]) * held + poly[code][1];
        center = center_hz[code];
        warming = temperature - temp_fit;
        scale = 1.0 + offset_ppm * 1e-6;
        // Straight beyond the fitted window, and the drift held at its edge
        hz = center + kvco_scale * (at_held + slope_at_held * (v - held) - center);
        hz += ((drift[2] * held + drift[1]) * held + drift[0]) * warming;
        hz *= scale;
        hz_per_volt = kvco_scale * slope_at_held;
        if (v > v_low && v < v_high)
            hz_per_volt += (2.0 * drift[2] * v + drift[1]) * warming;
        hz_per_volt *= scale;
    endfunction

    function automatic real frequency(real v);
        tune(v);
        return hz;
    endfunction

    function automatic real slope(real v);
        tune(v);
        return hz_per_volt;
    endfunction

endmodule
