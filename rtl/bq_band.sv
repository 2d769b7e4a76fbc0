`timescale 1ns / 1ps

// Bank code search. With vtune preset to mid-window, MMD edges are counted over a window for each trial
// code and a successive approximation sets the three bits, keeping a bit while the VCO is still too fast
// (a higher code lowers the frequency). The code found and its two neighbours are then counted again and
// the one nearest the target is kept. The search fails when it ends on code 0 or 7 more than half of the
// measured step from the target.
module bq_band #(
    parameter int WIDTH  = 13,
    parameter int TARGET = 2048,
    parameter int SETTLE = 256,
    parameter int LENGTH = 2048
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] edges,
    output logic [2:0]       band,
    output logic             done,
    output logic             fail
);

    typedef enum logic [1:0] {IDLE, SEARCH, NEIGHBOURS, DECIDE} state_t;

    state_t     state;
    logic [1:0] bit_index;
    logic [2:0] code;
    logic [1:0] candidate;  // 0 the code found, 1 the code below, 2 the code above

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

    // Error against the target, and its size
    function automatic logic signed [WIDTH:0] error_of(logic [WIDTH-1:0] value);
        return $signed({1'b0, value}) - $signed((WIDTH + 1)'(TARGET));
    endfunction

    function automatic logic [WIDTH:0] size_of(logic signed [WIDTH:0] value);
        return value < 0 ? -value : value;
    endfunction

    // Candidate counts
    logic [WIDTH-1:0] counts [3];

    logic [2:0] trial;
    logic       fast;

    assign trial = code | (3'd1 << bit_index);
    assign fast  = $signed({1'b0, meter_count}) > $signed((WIDTH + 1)'(TARGET));

    // Candidate codes and the order they are counted in
    function automatic logic [2:0] code_of(logic [2:0] center, logic [1:0] which);
        return which == 2'd1 ? center - 3'd1 : which == 2'd2 ? center + 3'd1 : center;
    endfunction

    logic       has_below;
    logic       has_above;

    assign has_below = code != 3'd0;
    assign has_above = code != 3'd7;

    // Nearest candidate, kept as the counts come in so that only the rail test is left for DECIDE. The
    // candidates are counted in the order 0, 1, 2 and a later one must be strictly nearer, so a tie keeps the
    // earlier one.
    logic [1:0]       best;
    logic [WIDTH:0]   best_size;
    logic [WIDTH:0]   size;
    logic [WIDTH:0]   step;
    logic [2:0]       best_code;
    logic             rail_fail;

    assign size = size_of(error_of(meter_count));

    always_comb begin
        best_code = code_of(code, best);

        // The neighbour of a rail code is always among the candidates counted.
        step = '0;
        if (best_code == 3'd0)
            step = size_of($signed({1'b0, counts[best]}) - $signed({1'b0, counts[best == 2'd1 ? 0 : 2]}));
        else if (best_code == 3'd7)
            step = size_of($signed({1'b0, counts[best]}) - $signed({1'b0, counts[best == 2'd2 ? 0 : 1]}));
        rail_fail = (best_code == 3'd0 || best_code == 3'd7) && {best_size, 1'b0} > {1'b0, step};
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 2'd2;
            code        <= 3'd0;
            candidate   <= 2'd0;
            band        <= 3'd3;
            best        <= 2'd0;
            best_size   <= '0;
            counts[0]   <= '0;
            counts[1]   <= '0;
            counts[2]   <= '0;
            meter_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            meter_start <= 1'b0;
            done        <= 1'b0;
            if (start) begin
                state       <= SEARCH;
                bit_index   <= 2'd2;
                code        <= 3'd0;
                band        <= 3'd4;
                fail        <= 1'b0;
                meter_start <= 1'b1;
            end else begin
                case (state)
                    SEARCH:
                        if (meter_done) begin
                            if (bit_index == 2'd0) begin
                                state       <= NEIGHBOURS;
                                candidate   <= 2'd0;
                                code        <= fast ? trial : code;
                                band        <= fast ? trial : code;
                                meter_start <= 1'b1;
                            end else begin
                                code        <= fast ? trial : code;
                                bit_index   <= bit_index - 1'b1;
                                band        <= (fast ? trial : code) | (3'd1 << (bit_index - 1'b1));
                                meter_start <= 1'b1;
                            end
                        end
                    NEIGHBOURS:
                        if (meter_done) begin
                            counts[candidate] <= meter_count;
                            if (candidate == 2'd0 || size < best_size) begin
                                best      <= candidate;
                                best_size <= size;
                            end
                            if (candidate == 2'd0 && has_below) begin
                                candidate   <= 2'd1;
                                band        <= code - 3'd1;
                                meter_start <= 1'b1;
                            end else if (candidate != 2'd2 && has_above) begin
                                candidate   <= 2'd2;
                                band        <= code + 3'd1;
                                meter_start <= 1'b1;
                            end else
                                state <= DECIDE;
                        end
                    DECIDE: begin
                        state <= IDLE;
                        band  <= best_code;
                        fail  <= rail_fail;
                        done  <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end

endmodule
