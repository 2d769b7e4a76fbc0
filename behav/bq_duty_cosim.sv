`timescale 1ps / 1ps

// bq_duty for ngspice d_cosim in the duty bench, both pairs on, with its own reset and start. It toggles
// strobe at every decision so that the bench can find the comparison that each decision used.
module bq_duty_cosim #(
    parameter int START_EDGE = 2
) (
    input  logic       clk,
    input  logic [3:0] dec,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic [4:0] trim_i2,
    output logic [4:0] trim_q2,
    output logic [4:0] tap,
    output logic       swap,
    output logic       busy,
    output logic       done_seen,
    output logic       fail_seen,
    output logic       strobe
);

    // d_cosim passes on an output only at an input event, so a reset edge of its own at 1 ps would reach the
    // bench one reference cycle late. Reset is held over the first reference pulse instead, and the search
    // starts at the second rising edge, 8 ns in. The start-up pulls the averagers some 3% low over the first
    // 8 ns, and their 4.5 ns slow pole has taken that below 0.05% well before the first comparison at 56 ns.
    int   rises = 0;
    int   falls = 0;
    logic rst_n;
    logic start;

    always @(posedge clk)
        rises <= rises + 1;

    always @(negedge clk)
        falls <= falls + 1;

    assign rst_n = !(rises == 1 && falls == 0);
    assign start = rises == START_EDGE - 1 && falls == START_EDGE - 1;

    logic done;
    logic fail;

    bq_duty duty (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .read         (1'b0),
        .retrim       (1'b0),
        .select       (2'd0),
        .pair2_on     (1'b1),
        .dec          (dec),
        .trim_i       (trim_i),
        .trim_q       (trim_q),
        .trim_i2      (trim_i2),
        .trim_q2      (trim_q2),
        .tap          (tap),
        .swap         (swap),
        .busy         (busy),
        .done         (done),
        .fail         (fail),
        .reading      (),
        .reading_valid()
    );

    // Sticky flags and the decision strobe
    initial begin
        done_seen = 1'b0;
        fail_seen = 1'b0;
        strobe    = 1'b0;
    end

    always @(posedge clk) begin
        if (done)
            done_seen <= 1'b1;
        if (fail)
            fail_seen <= 1'b1;
        if (duty.decide)
            strobe <= !strobe;
    end

    // An X on an input counts as an edge or a decision, as from an adc_bridge with in_low below in_high
    bit warned = 1'b0;

    always @(clk or dec)
        if (($isunknown(clk) || $isunknown(dec)) && !warned) begin
            $display("bq_duty_cosim error: an input is unknown at %0t ps", $time);
            warned = 1'b1;
        end

endmodule
