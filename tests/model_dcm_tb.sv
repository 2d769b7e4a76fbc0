`timescale 1ps / 1fs

// The monitor model alone: for each swap state, the lowest tap at which channel 0 reads below the tap
module model_dcm_tb #(
    parameter bit  FITTED_OFFSET = 1'b1,
    parameter real OFFSET = 0.0
);

    logic       ref_clk = 1'b0;
    logic [4:0] tap = 5'd0;
    logic       swap = 1'b0;
    logic [3:0] dec;
    real        duty;

    // Channel 0 keeps the bench's offset unless a test sets its own
    if (FITTED_OFFSET) begin : monitor
        bq_dcm_model dcm (.ref_clk(ref_clk), .tap(tap), .swap(swap), .dec(dec));
    end else begin : monitor
        bq_dcm_model #(.OFFSET_I(OFFSET)) dcm (.ref_clk(ref_clk), .tap(tap), .swap(swap), .dec(dec));
    end

    always #4000 ref_clk = ~ref_clk;

    initial begin
        if (!$value$plusargs("duty=%g", duty))
            $fatal(1, "model_dcm_tb: no +duty=");
        #1;
        monitor.dcm.drive(duty, 50.0, 50.0, 0.0);
        for (int s = 0; s < 2; s++) begin
            swap = s;
            for (int code = 0; code <= 20; code++) begin
                @(negedge ref_clk);
                tap = code;
                monitor.dcm.drive(duty, 50.0, 50.0, 0.0);
                // The tap side settles within 0.001% of vdd in 12 periods
                repeat (12) @(posedge ref_clk);
                #200;
                if ((dec[0] ^ swap) == 1'b0) begin
                    $display("flip swap %0d tap %0d other %b", s, code, dec[3:1] ^ {3{swap}});
                    break;
                end
            end
        end
        $finish;
    end

endmodule
