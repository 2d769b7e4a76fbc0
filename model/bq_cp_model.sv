`timescale 1ps / 1fs

// Charge pump: source and sink current of each of the 16 codes at three output voltages, with a quadratic
// between them and a fall to zero toward the rails, and a bleed that sinks from the output. As in bq_pll, up
// drives the sink and dn the source. In preset both are parked and the output is tied to the ladder tap.
module bq_cp_model (
    input logic       en,
    input logic       up,
    input logic       dn,
    input logic [3:0] icp,
    input logic       preset,
    input logic [1:0] pt
);
    import bq_model_pkg::*;

    real vdd;
    real volts[3];
    real spans[3];
    real source[16][3];
    real sink[16][3];
    real bleed[16];
    real preset_r;
    real tap[3];

    // Bench control: every current scaled, 0 opens the loop
    real scale = 1.0;

    int  compliance_errors = 0;
    bit  valid = 1'b0;

    initial begin
        vdd = get("vdd");
        for (int i = 0; i < 3; i++)
            volts[i] = get("cp_v", i);
        spans[0] = (volts[0] - volts[1]) * (volts[0] - volts[2]);
        spans[1] = (volts[1] - volts[0]) * (volts[1] - volts[2]);
        spans[2] = (volts[2] - volts[0]) * (volts[2] - volts[1]);
        for (int code = 0; code < 16; code++) begin
            for (int i = 0; i < 3; i++) begin
                source[code][i] = get("cp_src", code, i);
                sink[code][i] = get("cp_snk", code, i);
            end
            bleed[code] = get("cp_bleed", code);
        end
        preset_r = get("preset_r");
        for (int i = 0; i < 3; i++)
            tap[i] = get("preset_tap", i);
        valid = 1'b1;
    end

    function automatic real quadratic(real y0, real y1, real y2, real v);
        real l0, l1, l2;
        l0 = (v - volts[1]) * (v - volts[2]) / spans[0];
        l1 = (v - volts[0]) * (v - volts[2]) / spans[1];
        l2 = (v - volts[0]) * (v - volts[1]) / spans[2];
        return y0 * l0 + y1 * l1 + y2 * l2;
    endfunction

    // The source loses its headroom above the window, the sink below it
    function automatic real source_at(int code, real v);
        if (v > volts[2])
            return v >= vdd ? 0.0 : source[code][2] * (vdd - v) / (vdd - volts[2]);
        return quadratic(source[code][0], source[code][1], source[code][2], v < volts[0] ? volts[0] : v);
    endfunction

    function automatic real sink_at(int code, real v);
        if (v < volts[0])
            return v <= 0.0 ? 0.0 : sink[code][0] * v / volts[0];
        return quadratic(sink[code][0], sink[code][1], sink[code][2], v > volts[2] ? volts[2] : v);
    endfunction

    // Net current into the filter, in amperes, with the output at v
    function automatic real current(real v);
        int code;
        real sunk, total;
        if (!en || preset || $isunknown(icp))
            return 0.0;
        code = icp;
        sunk = sink_at(code, v);
        total = -sunk * bleed[code] / sink[code][1];
        if (dn)
            total += source_at(code, v);
        if (up)
            total -= sunk;
        return scale * total;
    endfunction

    function automatic real shunt_conductance();
        return preset ? 1.0 / preset_r : 0.0;
    endfunction

    // Ladder tap that pt selects: 01 the low one, 10 the high one, else mid
    function automatic real shunt_voltage();
        if (pt == 2'b01)
            return tap[1];
        if (pt == 2'b10)
            return tap[2];
        return tap[0];
    endfunction

    // Compliance, checked whenever the pump's drive starts a new interval
    function automatic void check_compliance(real v_out, real now_ps);
        if (en && !preset && scale != 0.0 && (v_out < 0.3 || v_out > vdd - 0.3)) begin
            compliance_errors++;
            if (compliance_errors <= 5)
                $error("bq_cp_model: vtune %.3f V outside 0.3 V to vdd - 0.3 V while the pump drives, at %.0f ps",
                       v_out, now_ps);
        end
    endfunction

endmodule
