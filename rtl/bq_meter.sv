`timescale 1ns / 1ps

// MMD edges over a window of reference cycles, taken after a settling wait
module bq_meter #(
    parameter int WIDTH  = 13,
    parameter int SETTLE = 256,
    parameter int LENGTH = 2048
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] edges,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    localparam int TIMER_WIDTH = $clog2((SETTLE > LENGTH ? SETTLE : LENGTH) + 1);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [WIDTH-1:0]       first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            first <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                state <= SETTLING;
                timer <= TIMER_WIDTH'(SETTLE);
            end else begin
                case (state)
                    SETTLING:
                        if (timer == 0) begin
                            state <= COUNTING;
                            timer <= TIMER_WIDTH'(LENGTH - 1);
                            first <= edges;
                        end else
                            timer <= timer - 1'b1;
                    COUNTING:
                        if (timer == 0) begin
                            state <= IDLE;
                            count <= edges - first;
                            done  <= 1'b1;
                        end else
                            timer <= timer - 1'b1;
                    default: ;
                endcase
            end
        end

endmodule
