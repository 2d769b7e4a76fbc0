`timescale 1ps / 1ps

// Reference clock of the loop bench. It starts LEAD after the divider's first rising edge and, after STEP_AFTER
// periods, lengthens one period by STEP, a phase step of the reference.
module bq_reference #(
    parameter int LEAD       = 1300,
    parameter int PERIOD     = 8000,
    parameter int STEP_AFTER = 0,
    parameter int STEP       = 0
) (
    input  logic div,
    output logic ref_clock = 1'b0
);

    bit started = 1'b0;

    always @(posedge div)
        if (!started) begin
            started = 1'b1;
            $display("reference_start %0d %0d", $time, $time + LEAD);
            fork
                begin
                    #(LEAD);
                    for (int cycle = 0; ; cycle++) begin
                        if (STEP != 0 && cycle == STEP_AFTER) begin
                            $display("reference_step %0d %0d", $time, STEP);
                            #(STEP);
                        end
                        ref_clock = 1'b1;
                        #(PERIOD / 2);
                        ref_clock = 1'b0;
                        #(PERIOD - PERIOD / 2);
                    end
                end
            join_none
        end

endmodule
