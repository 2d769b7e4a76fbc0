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

    function automatic real curve_slope(int code, real v);
        if (v < v_low)
            return cubic_slope(code, v_low);
        if (v > v_high)
            return cubic_slope(code, v_high);
        return cubic_slope(code, v);
    endfunction

    // Hz a degree at this vtune
    function automatic real drift_at(real v);
        if (v < v_low) v = v_low;
        if (v > v_high) v = v_high;
        return (drift[2] * v + drift[1]) * v + drift[0];
    endfunction

    // Frequency in Hz; the gain scale acts about mid-window
    function automatic real frequency(real v);
        int code;
        real middle, f;
        code = $isunknown(band) ? 0 : band;
        middle = (v_low + v_high) / 2.0;
        f = curve(code, middle) + kvco_scale * (curve(code, v) - curve(code, middle));
        f += drift_at(v) * (temperature - temp_fit);
        return f * (1.0 + offset_ppm * 1e-6);
    endfunction

    function automatic real slope(real v);
        int code;
        real s;
        code = $isunknown(band) ? 0 : band;
        s = kvco_scale * curve_slope(code, v);
        if (v > v_low && v < v_high)
            s += (2.0 * drift[2] * v + drift[1]) * (temperature - temp_fit);
        return s * (1.0 + offset_ppm * 1e-6);
    endfunction

endmodule
