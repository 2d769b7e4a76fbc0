`timescale 1ps / 1ps

// Reference clock of the loop bench, started a set time after the divider's first rising edge
module bq_reference #(
    parameter int LEAD   = 1300,
    parameter int PERIOD = 8000,
    parameter int HOLD   = 0
) (
    input  logic div,
    output logic ref_clock = 1'b0
);

    bit started = 1'b0;

    // The first divider edge after HOLD starts the clock, which then runs on its own
    always @(posedge div)
        if (!started && $time >= HOLD) begin
            started = 1'b1;
            $display("reference_start %0d %0d", $time, $time + LEAD);
            fork
                begin
                    #(LEAD);
                    forever begin
                        ref_clock = 1'b1;
                        #(PERIOD / 2);
                        ref_clock = 1'b0;
                        #(PERIOD - PERIOD / 2);
                    end
                end
            join_none
        end

endmodule
