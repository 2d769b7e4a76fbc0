`timescale 1ps / 1fs

// Duty-cycle monitor, one channel an output. Each output and the shared ladder tap go through two RC stages,
// the tap's slower because the four channels' tap averagers settle through the ladder, and a comparator
// clocked by the reference decides a little after the edge, so the logic reads the decision on the next edge.
// Duties and taps are in percent, and the figures are those of the transistor monitor bench.
module bq_dcm_model #(
    // Monitor bench at tt with 8 mismatch samples, schematic (signoff sim signoff/pll.toml monitor --corner tt,
    // build/h_mon3/mon_corners, decoded ladder): means at the 50% tap, in percent of vdd
    parameter real TAU_OUT = 2.91e-9,     // equal stages for tau_out_ns 3.52 (3.49 to 3.57)
    parameter real TAU_TAP = 8.39e-9,     // equal stages for tau_tap_ns 15.15 (15.06 to 15.20)
    parameter real LADDER = -0.475,       // ladder_pct less 50 (-0.479 to -0.470)
    parameter real ASYMMETRY = -0.551,    // edge_pct with its sign turned (0.523 to 0.609)
    parameter real KICKBACK = 0.055,      // kick_offset_pct (0.042 to 0.063)
    parameter real RESIDUAL = 0.144,      // what threshold_err_pct leaves of the three above (0.114 to 0.171)
    parameter real OFFSET_I = -1.251,     // offset_raw_pct of sample 1 with its sign turned, mean of the three taps
    parameter real OFFSET_Q = -0.054,     // sample 2
    parameter real OFFSET_I2 = 2.179,     // sample 3
    parameter real OFFSET_Q2 = 0.946,     // sample 4

    // The plan's budget, since the bench neither times the decision nor separates the ripple
    parameter real DECIDE = 100e-12,
    parameter real RIPPLE = 0.05
) (
    input  logic       ref_clk,
    input  logic [4:0] tap,
    input  logic       swap,
    output logic [3:0] dec = 4'b0
);

    real tau_ps[5];
    real decide_ps;
    real offset_raw[4];

    // Averager states, two stages a channel and two for the tap
    real stage1[5];
    real stage2[5];
    real inputs[5];
    real last_ps = 0.0;
    bit  started = 1'b0;
    logic [15:0] lfsr = 16'hACE1;

    int  tap_errors = 0;

    initial begin
        decide_ps = DECIDE * 1e12;
        offset_raw[0] = OFFSET_I;
        offset_raw[1] = OFFSET_Q;
        offset_raw[2] = OFFSET_I2;
        offset_raw[3] = OFFSET_Q2;
        for (int k = 0; k < 5; k++) begin
            tau_ps[k] = (k == 4 ? TAU_TAP : TAU_OUT) * 1e12;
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
        real e, y1, ratio;
        for (int k = 0; k < 5; k++) begin
            ratio = elapsed_ps / tau_ps[k];
            e = $exp(-ratio);
            y1 = stage1[k];
            stage1[k] = inputs[k] + (y1 - inputs[k]) * e;
            stage2[k] = inputs[k] + (stage2[k] - inputs[k] + (y1 - inputs[k]) * ratio) * e;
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
            noise = RIPPLE * (2.0 * lfsr[7:0] / 255.0 - 1.0);
            margin = stage2[k] + ASYMMETRY + KICKBACK + RESIDUAL + noise - (stage2[4] + LADDER);
            decision[k] = (swap ? -margin : margin) + offset_raw[k] > 0.0;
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
