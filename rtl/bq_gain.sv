`timescale 1ns / 1ps

// Loop-gain trim. With the pump parked, vtune is tied to the mid, lower and upper taps in turn and MMD edges
// are counted at each. A parabola through the three counts gives the point where the count meets its value in
// lock and the curve's slope there, which is proportional to |Kvco| at the coming lock point (Kvco is negative,
// so the lower tap counts more). The pump code is picked from geometric thresholds so that Icp times that
// |Kvco| is nearest its target. The trim fails on a slope of the wrong sign, or when even the end codes leave
// the product more than the tolerance from its target.
module bq_gain #(
    parameter int  WIDTH         = 13,
    parameter int  SETTLE        = 1250,   // 10 us at 125 MHz after each tap change
    parameter int  LENGTH        = 4096,
    // Some 5% above the 0.9 MHz point, so that Kvco's fall at 125 C and its rise at -40 C leave the bandwidth
    // floor and the jitter row some 7% each. Much higher, a Kvco of 150 MHz/V needs more than code 15.
    parameter real TARGET        = 21270,  // uA x MHz/V, 0.94 MHz on the plan's filter
    parameter real ICP_MIN       = 61,     // uA at code 0
    parameter real ICP_MAX       = 160,    // uA at code 15
    parameter real TAP_SPAN      = 0.3,    // V between the two outer taps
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

    // The product compared is the slope, as a count difference between the outer taps, times the MMD ratio in
    // 1/256 steps. One count at ratio R is 2 R f_ref / LENGTH of VCO frequency over the tap span.
    // The taps span twice a copy of the pump's reference across an rppd like R2, so this product times the
    // code's mirror ratio follows Icp R2 |Kvco| at every corner and temperature. TAP_SPAN and the code table
    // therefore stay at their values for the reference's 10 uA at 27 C and typical resistors.
    localparam real SCALE    = 256.0 * TAP_SPAN * LENGTH / (2.0 * REFERENCE_MHZ);
    localparam real STEP     = (ICP_MAX / ICP_MIN) ** (1.0 / 15.0);
    localparam int  PRODUCT  = 2 * WIDTH + 1;
    localparam int  FACTOR   = 13;  // bits of the ratio word, which also hold |offset|

    // Steps of DIVIDE (the dividend's shift-and-add, then the division) and of MULTIPLY
    localparam int  LOADED     = 1;
    localparam int  DIVIDING   = LOADED + FACTOR + 1;
    localparam int  DIVIDED    = DIVIDING + PRODUCT - 1;
    localparam int  MULTIPLIED = DIVIDED + FACTOR + 1;
    localparam int  STEPS      = $clog2(MULTIPLIED + 1);

    // Products at which the nearest code moves by one, falling as the code rises
    logic [PRODUCT-1:0] thresholds [15];

    for (genvar c = 0; c < 15; c++) begin : boundary
        localparam logic [PRODUCT-1:0] VALUE = PRODUCT'(longint'(SCALE * TARGET / (ICP_MIN * STEP ** (c + 0.5))));
        assign thresholds[c] = VALUE;
    end

    localparam logic [PRODUCT-1:0] HIGHEST = PRODUCT'(longint'(SCALE * TARGET * (1.0 + TOLERANCE) / ICP_MIN));
    localparam logic [PRODUCT-1:0] LOWEST  = PRODUCT'(longint'(SCALE * TARGET * (1.0 - TOLERANCE) / ICP_MAX));

    typedef enum logic [2:0] {IDLE, MID_TAP, LOW_TAP, HIGH_TAP, DIVIDE, MULTIPLY, DECIDE} state_t;

    state_t           state;
    logic [WIDTH-1:0] count_mid;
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

    // Parabola through the counts at x = -1, 0 and +1 tap: c(x) = mid - spread x / 2 + bend x^2 / 2. Counts
    // wrap at 2^WIDTH, so their differences are taken in WIDTH bits.
    logic signed [WIDTH-1:0] spread;
    logic signed [WIDTH:0]   bend;
    logic signed [WIDTH-1:0] offset;
    logic signed [WIDTH-1:0] lower_step, upper_step, away, half;

    logic [STEPS-1:0]   steps;
    logic [PRODUCT-1:0] dividend, quotient;
    logic [WIDTH-1:0]   remainder;
    logic [WIDTH:0]     trial;
    logic               lowers;

    assign lower_step = WIDTH'(count_low - count_mid);
    assign upper_step = WIDTH'(count_mid - meter_count);
    assign away       = WIDTH'(count_mid - WIDTH'(LENGTH));

    // The lock point lies at x = 2 offset / spread, where the slope is spread - 4 bend offset / spread. The
    // band search leaves it within about one tap, so offset is held to half the spread.
    assign half = spread >>> 1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            spread <= '0;
            bend   <= '0;
            offset <= '0;
        end else if (state == HIGH_TAP && meter_done) begin
            spread <= WIDTH'(count_low - meter_count);
            bend   <= (WIDTH + 1)'(lower_step) - (WIDTH + 1)'(upper_step);
        end else if (state == DIVIDE && steps == '0)
            offset <= away > half ? half : away < -half ? -half : away;

    // Correction of the slope, 4 |bend offset| / spread, by restoring division. Both products are taken by
    // shift-and-add, one bit of the multiplier a cycle, in PRODUCT bits so that they wrap as a full multiply would.
    logic signed [PRODUCT:0] slope;
    logic [PRODUCT-1:0]      multiplicand, product;
    logic [FACTOR-1:0]       multiplier;
    logic                    rising;

    assign trial = {remainder, dividend[PRODUCT-1]};
    assign slope = (PRODUCT + 1)'(spread) + (lowers ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient}));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            steps        <= '0;
            dividend     <= '0;
            quotient     <= '0;
            remainder    <= '0;
            lowers       <= 1'b0;
            multiplicand <= '0;
            multiplier   <= '0;
            product      <= '0;
            rising       <= 1'b0;
        end else if (state == HIGH_TAP && meter_done) begin
            steps <= '0;
        end else if (state == DIVIDE || state == MULTIPLY) begin
            steps <= steps + 1'b1;
            if (steps == '0) begin
                dividend  <= '0;
                quotient  <= '0;
                remainder <= '0;
            end else if (steps == STEPS'(LOADED)) begin
                multiplicand <= PRODUCT'(4 * (bend < 0 ? -bend : bend));
                multiplier   <= FACTOR'(PRODUCT'(offset < 0 ? -offset : offset));
                lowers       <= (bend < 0) == (offset < 0);
            end else if (steps < STEPS'(DIVIDING)) begin
                dividend     <= dividend + (multiplier[0] ? multiplicand : '0);
                multiplicand <= multiplicand << 1;
                multiplier   <= multiplier >> 1;
            end else if (steps <= STEPS'(DIVIDED)) begin
                dividend <= dividend << 1;
                if (spread > 0 && trial >= (WIDTH + 1)'(spread)) begin
                    remainder <= WIDTH'(trial - (WIDTH + 1)'(spread));
                    quotient  <= {quotient[PRODUCT-2:0], 1'b1};
                end else begin
                    remainder <= WIDTH'(trial);
                    quotient  <= {quotient[PRODUCT-2:0], 1'b0};
                end
            end else if (steps == STEPS'(DIVIDED + 1)) begin
                // Slope at the lock point times the ratio, sampled as the single-cycle multiply did
                multiplicand <= slope > 0 ? PRODUCT'(slope) : '0;
                multiplier   <= {ratio_int, ratio_frac[15:8]};
                rising       <= slope > 0;
                product      <= '0;
            end else begin
                product      <= product + (multiplier[0] ? multiplicand : '0);
                multiplicand <= multiplicand << 1;
                multiplier   <= multiplier >> 1;
            end
        end

    logic [3:0] code;
    logic       wrong;

    always_comb begin
        code = 4'd0;
        for (int c = 0; c < 15; c++)
            if (product < thresholds[c])
                code = code + 1'b1;
        wrong = spread <= 0 || !rising || product > HIGHEST || product < LOWEST;
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            pt          <= 2'b00;
            icp         <= 4'd8;
            count_mid   <= '0;
            count_low   <= '0;
            meter_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            meter_start <= 1'b0;
            done        <= 1'b0;
            if (start) begin
                state       <= MID_TAP;
                pt          <= 2'b00;
                fail        <= 1'b0;
                meter_start <= 1'b1;
            end else begin
                case (state)
                    MID_TAP:
                        if (meter_done) begin
                            state       <= LOW_TAP;
                            count_mid   <= meter_count;
                            pt          <= 2'b01;
                            meter_start <= 1'b1;
                        end
                    LOW_TAP:
                        if (meter_done) begin
                            state       <= HIGH_TAP;
                            count_low   <= meter_count;
                            pt          <= 2'b10;
                            meter_start <= 1'b1;
                        end
                    HIGH_TAP:
                        if (meter_done) begin
                            state <= DIVIDE;
                            pt    <= 2'b00;
                        end
                    DIVIDE:
                        if (steps == STEPS'(DIVIDED))
                            state <= MULTIPLY;
                    MULTIPLY:
                        if (steps == STEPS'(MULTIPLIED))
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
