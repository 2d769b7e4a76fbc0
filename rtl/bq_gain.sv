`timescale 1ns / 1ps

// Loop-gain trim. With the pump parked, vtune is tied to the taps below and above mid-window in turn and
// MMD edges are counted at each. Their difference times the ratio is proportional to |Kvco| (Kvco is
// negative, so the lower tap counts more), and the pump code is picked from geometric thresholds so that
// Icp times |Kvco| is nearest its target. The trim fails on a difference of the wrong sign, or when even
// the end codes leave the product more than the tolerance from its target.
module bq_gain #(
    parameter int  WIDTH         = 13,
    parameter int  SETTLE        = 1250,   // 10 us at 125 MHz after each tap change
    parameter int  LENGTH        = 2048,
    parameter real TARGET        = 20320,  // uA x MHz/V, 0.9 MHz of loop bandwidth
    parameter real ICP_MIN       = 61,     // uA at code 0
    parameter real ICP_MAX       = 160,    // uA at code 15
    parameter real TAP_SPAN      = 0.3,    // V between the two taps
    parameter real REFERENCE_MHZ = 125,
    parameter real TOLERANCE     = 0.08
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] edges,
    input  logic [4:0]       ratio_int,
    input  logic [15:0]      ratio_frac,
    output logic [1:0]       pt,
    output logic [3:0]       icp,
    output logic             done,
    output logic             fail
);

    // The product compared is the count difference times the MMD ratio in 1/256 steps. One count of
    // difference at ratio R is 2 R f_ref / LENGTH of VCO frequency over the tap span.
    localparam real SCALE    = 256.0 * TAP_SPAN * LENGTH / (2.0 * REFERENCE_MHZ);
    localparam real STEP     = (ICP_MAX / ICP_MIN) ** (1.0 / 15.0);
    localparam int  PRODUCT  = 2 * WIDTH + 1;

    // Products at which the nearest code moves by one, falling as the code rises
    logic [PRODUCT-1:0] thresholds [15];

    for (genvar c = 0; c < 15; c++) begin : boundary
        localparam logic [PRODUCT-1:0] VALUE = PRODUCT'(longint'(SCALE * TARGET / (ICP_MIN * STEP ** (c + 0.5))));
        assign thresholds[c] = VALUE;
    end

    localparam logic [PRODUCT-1:0] HIGHEST = PRODUCT'(longint'(SCALE * TARGET * (1.0 + TOLERANCE) / ICP_MIN));
    localparam logic [PRODUCT-1:0] LOWEST  = PRODUCT'(longint'(SCALE * TARGET * (1.0 - TOLERANCE) / ICP_MAX));

    typedef enum logic [2:0] {IDLE, LOW_TAP, HIGH_TAP, MULTIPLY, DECIDE} state_t;

    state_t           state;
    logic [WIDTH-1:0] count_low;

    logic             meter_start;
    logic             meter_done;
    logic [WIDTH-1:0] meter_count;

    bq_meter #(.WIDTH(WIDTH), .SETTLE(SETTLE), .LENGTH(LENGTH)) meter (
        .clk  (clk),
        .rst_n(rst_n),
        .start(meter_start),
        .edges(edges),
        .done (meter_done),
        .count(meter_count)
    );

    // Kvco from the two counts
    logic signed [WIDTH:0] difference;
    logic [PRODUCT-1:0]    product;
    logic [3:0]            code;
    logic                  wrong;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            product <= '0;
        else if (state == MULTIPLY)
            product <= (difference > 0 ? PRODUCT'(difference) : '0) * PRODUCT'({ratio_int, ratio_frac[15:8]});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            difference <= '0;
        else if (state == HIGH_TAP && meter_done)
            difference <= $signed({1'b0, count_low}) - $signed({1'b0, meter_count});

    always_comb begin
        code = 4'd0;
        for (int c = 0; c < 15; c++)
            if (product < thresholds[c])
                code = code + 1'b1;
        wrong = difference <= 0 || product > HIGHEST || product < LOWEST;
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            pt          <= 2'b00;
            icp         <= 4'd8;
            count_low   <= '0;
            meter_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            meter_start <= 1'b0;
            done        <= 1'b0;
            if (start) begin
                state       <= LOW_TAP;
                pt          <= 2'b01;
                fail        <= 1'b0;
                meter_start <= 1'b1;
            end else begin
                case (state)
                    LOW_TAP:
                        if (meter_done) begin
                            state       <= HIGH_TAP;
                            count_low   <= meter_count;
                            pt          <= 2'b10;
                            meter_start <= 1'b1;
                        end
                    HIGH_TAP:
                        if (meter_done) begin
                            state <= MULTIPLY;
                            pt    <= 2'b00;
                        end
                    MULTIPLY:
                        state <= DECIDE;
                    DECIDE: begin
                        state <= IDLE;
                        icp   <= code;
                        fail  <= wrong;
                        done  <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end

endmodule
