`timescale 1ps / 1fs

// Tri-state PFD. An edge sets its output, both set start the reset pulse, and an edge that arrives during the
// reset is lost, as in bq_pfd, whose flip-flops are held until the reset ends.
module bq_pfd_model (
    input  logic ref_in,
    input  logic div_in,
    output logic up = 1'b0,
    output logic dn = 1'b0
);
    import bq_model_pkg::*;

    real reset_ps;
    bit  resetting = 1'b0;
    real ref_time = 0.0;
    real div_time = 0.0;

    // Reference edge less divider edge of the last cycle that reset, positive when the divider leads
    real error_ps = 0.0;
    longint cycles = 0;

    initial reset_ps = get("pfd_reset") * 1e12;

    always @(posedge ref_in)
        if (!resetting && !up) begin
            ref_time = $realtime;
            up = 1'b1;
        end

    always @(posedge div_in)
        if (!resetting && !dn) begin
            div_time = $realtime;
            dn = 1'b1;
        end

    always @(posedge (up & dn)) begin
        resetting = 1'b1;
        error_ps = ref_time - div_time;
        cycles++;
        #(reset_ps);
        up = 1'b0;
        dn = 1'b0;
        resetting = 1'b0;
    end

endmodule
