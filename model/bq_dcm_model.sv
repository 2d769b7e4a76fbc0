`timescale 1ps / 1fs

// Duty-cycle monitor, one channel an output. Each output and the shared ladder tap go through two RC stages,
// and a comparator clocked by the reference decides a little after the edge, so the logic reads the decision
// on the next edge. Duties and taps are in percent.
module bq_dcm_model (
    input  logic       ref_clk,
    input  logic [4:0] tap,
    input  logic       swap,
    output logic [3:0] dec = 4'b0
);
    import bq_model_pkg::*;

    real tau_ps, decide_ps;
    real ladder_error, asymmetry, residual, ripple, offset_raw;

    // Averager states, two stages a channel and two for the tap
    real stage1[5];
    real stage2[5];
    real inputs[5];
    real last_ps = 0.0;
    bit  started = 1'b0;
    logic [15:0] lfsr = 16'hACE1;

    int  tap_errors = 0;

    initial begin
        tau_ps = get("mon_tau") * 1e12;
        decide_ps = get("mon_decide") * 1e12;
        ladder_error = get("mon_ladder");
        asymmetry = get("mon_asymmetry");
        residual = get("mon_residual");
        ripple = get("mon_ripple");
        offset_raw = get("mon_offset_raw");
        for (int k = 0; k < 5; k++) begin
            stage1[k] = 0.0;
            stage2[k] = 0.0;
            inputs[k] = 0.0;
        end
    end

    function automatic real tap_percent();
        if ($isunknown(tap))
            return 55.0;
        if (tap > 20) begin
            tap_errors++;
            if (tap_errors <= 5)
                $error("bq_dcm_model: tap %b outside 0 to 20 at %.0f ps", tap, $realtime);
            return 55.0;
        end
        return 45.0 + 0.5 * tap;
    endfunction

    // Two equal stages, exact for inputs held since the last call
    function automatic void settle(real elapsed_ps);
        real e, y1;
        e = $exp(-elapsed_ps / tau_ps);
        for (int k = 0; k < 5; k++) begin
            y1 = stage1[k];
            stage1[k] = inputs[k] + (y1 - inputs[k]) * e;
            stage2[k] = inputs[k] + (stage2[k] - inputs[k] + (y1 - inputs[k]) * elapsed_ps / tau_ps) * e;
        end
    endfunction

    function automatic void catch_up();
        if (started)
            settle($realtime - last_ps);
        last_ps = $realtime;
        started = 1'b1;
    endfunction

    // The comparator decides on the reference edge, before the logic moves the tap or a trim
    always @(posedge ref_clk)
        decide();

    task automatic decide();
        real margin, noise;
        logic [3:0] decision;
        catch_up();
        for (int k = 0; k < 4; k++) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            noise = ripple * (2.0 * lfsr[7:0] / 255.0 - 1.0);
            margin = stage2[k] + asymmetry + residual + noise - (stage2[4] + ladder_error);
            decision[k] = (swap ? -margin : margin) + offset_raw > 0.0;
        end
        dec <= #(decide_ps) decision;
    endtask

    // Called whenever a trim, the tap or the second pair's enable moves
    function automatic void drive(real duty0, real duty1, real duty2, real duty3);
        catch_up();
        inputs[0] = duty0;
        inputs[1] = duty1;
        inputs[2] = duty2;
        inputs[3] = duty3;
        inputs[4] = tap_percent();
    endfunction

endmodule
