`timescale 1ns / 1ps

// Duty trim of the four buffer outputs against the duty-cycle monitor, one comparator channel an output
// with the ladder tap and the input swap shared. At start-up each output's trim is searched for the code
// where the decision at the 50% tap flips, once with the swap off and once with it on, and set to their
// mean, so the comparator offset cancels. In the field a read holds the trims and scans every tap with
// both swaps for one output, and a retrim walks the live trims one code a step to the same mean.
module bq_duty #(
    parameter int         SETTLE = 8,     // reference cycles a decision
    parameter logic [4:0] CENTER = 5'd10, // the 50% tap
    parameter int         TAPS   = 21
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       read,
    input  logic       retrim,
    input  logic [1:0] select,
    input  logic       pair2_on,
    input  logic [3:0] dec,
    output logic [4:0] trim_i,
    output logic [4:0] trim_q,
    output logic [4:0] trim_i2,
    output logic [4:0] trim_q2,
    output logic [4:0] tap,
    output logic       swap,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [7:0] reading,
    output logic       reading_valid
);

    typedef enum logic [2:0] {IDLE, SEARCH, READ, WALK_OFF, WALK_ON, MOVE} state_t;

    // The decision register takes dec one edge after the comparator resolves, so a decision rests on the
    // comparison two edges back, SETTLE - 2 cycles after the code change. That must come after the buffer's
    // overshoot (some 6 ns) and the averager's settling to 0.05%, hence SETTLE 8.
    typedef logic [$clog2(SETTLE)-1:0] timer_t;

    state_t     state;
    timer_t     timer;
    logic [3:0] decision;
    logic [3:0] enabled;
    logic [4:0] trim [4];
    logic [4:0] code [4];
    logic [4:0] below_off [4];
    logic [2:0] bit_index;
    logic [1:0] chosen;
    logic [5:0] above_count;

    assign trim_i  = trim[0];
    assign trim_q  = trim[1];
    assign trim_i2 = trim[2];
    assign trim_q2 = trim[3];
    assign busy    = state != IDLE;

    // A decision every SETTLE cycles, read as "duty above the tap"
    logic       decide;
    logic [3:0] above;

    assign decide = busy && timer == 0;
    assign above  = decision ^ {4{swap}};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            decision <= 4'b0000;
        else
            decision <= dec;

    // Walks of the retrim, one channel each: up when the output is below the tap
    logic [3:0] walk_up;
    logic [3:0] walk_first;
    logic [3:0] walk_finished;
    logic [3:0] walk_failed;
    logic [3:0] next_up;
    logic [3:0] next_finished;
    logic [3:0] next_failed;
    logic [4:0] next_trim [4];
    logic [4:0] next_below [4];

    always_comb
        for (int k = 0; k < 4; k++) begin
            next_up[k]       = walk_first[k] ? !above[k] : walk_up[k];
            next_finished[k] = walk_finished[k];
            next_failed[k]   = walk_failed[k];
            next_trim[k]     = trim[k];
            next_below[k]    = state == WALK_OFF ? below_off[k] : code[k];
            if (!walk_finished[k]) begin
                if (!next_up[k] && !above[k]) begin
                    next_finished[k] = 1'b1;
                    next_below[k]    = trim[k];
                end else if (next_up[k] && above[k]) begin
                    next_finished[k] = 1'b1;
                    next_below[k]    = trim[k] - 1'b1;
                end else if (next_up[k] ? trim[k] == 5'd31 : trim[k] == 5'd0) begin
                    next_finished[k] = 1'b1;
                    next_failed[k]   = 1'b1;
                    next_below[k]    = trim[k];
                end else
                    next_trim[k] = next_up[k] ? trim[k] + 1'b1 : trim[k] - 1'b1;
            end
        end

    // Mean of the two flip points, and the rail test of a search
    function automatic logic [4:0] mean(logic [4:0] first, logic [4:0] second);
        return 5'(({1'b0, first} + {1'b0, second} + 6'd1) >> 1);
    endfunction

    function automatic logic on_rail(logic [4:0] value);
        return value == 5'd0 || value == 5'd31;
    endfunction

    logic [4:0] trial [4];
    logic [4:0] kept [4];
    logic [4:0] target [4];
    logic       rail;
    logic       arrived;

    always_comb begin
        rail    = 1'b0;
        arrived = 1'b1;
        for (int k = 0; k < 4; k++) begin
            trial[k]  = code[k] | (5'd1 << bit_index);
            kept[k]   = above[k] ? code[k] : trial[k];
            target[k] = walk_failed[k] ? trim[k] : mean(below_off[k], code[k]);
            if (enabled[k] && (on_rail(below_off[k]) || on_rail(kept[k])))
                rail = 1'b1;
            if (enabled[k] && trim[k] != target[k])
                arrived = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            enabled       <= 4'b0000;
            bit_index     <= 3'd4;
            chosen        <= 2'd0;
            above_count   <= '0;
            tap           <= CENTER;
            swap          <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            reading       <= 8'd0;
            reading_valid <= 1'b0;
            walk_up       <= 4'b0000;
            walk_first    <= 4'b0000;
            walk_finished <= 4'b0000;
            walk_failed   <= 4'b0000;
            for (int k = 0; k < 4; k++) begin
                trim[k]      <= 5'd16;
                code[k]      <= 5'd0;
                below_off[k] <= 5'd0;
            end
        end else begin
            done  <= 1'b0;
            fail  <= 1'b0;
            timer <= timer == 0 ? timer_t'(SETTLE - 1) : timer - 1'b1;

            if (start) begin
                // Search from the middle code with the swap off; a start overrides a field command
                state     <= SEARCH;
                timer     <= timer_t'(SETTLE - 1);
                enabled   <= {pair2_on, pair2_on, 2'b11};
                bit_index <= 3'd4;
                tap       <= CENTER;
                swap      <= 1'b0;
                for (int k = 0; k < 4; k++) begin
                    code[k] <= 5'd0;
                    if (k < 2 || pair2_on)
                        trim[k] <= 5'd16;
                end
            end else if (read && state == IDLE) begin
                state         <= READ;
                timer         <= timer_t'(SETTLE - 1);
                chosen        <= select;
                above_count   <= '0;
                tap           <= 5'd0;
                swap          <= 1'b0;
                reading_valid <= 1'b0;
            end else if (retrim && state == IDLE) begin
                state         <= WALK_OFF;
                timer         <= timer_t'(SETTLE - 1);
                enabled       <= {pair2_on, pair2_on, 2'b11};
                tap           <= CENTER;
                swap          <= 1'b0;
                walk_first    <= 4'b1111;
                walk_finished <= ~{pair2_on, pair2_on, 2'b11};
                walk_failed   <= 4'b0000;
            end else if (decide) begin
                case (state)
                    SEARCH:
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 1'b1;
                            for (int k = 0; k < 4; k++)
                                if (enabled[k]) begin
                                    code[k] <= kept[k];
                                    trim[k] <= kept[k] | (5'd1 << (bit_index - 1'b1));
                                end
                        end else if (!swap) begin
                            swap      <= 1'b1;
                            bit_index <= 3'd4;
                            for (int k = 0; k < 4; k++)
                                if (enabled[k]) begin
                                    below_off[k] <= kept[k];
                                    code[k]      <= 5'd0;
                                    trim[k]      <= 5'd16;
                                end
                        end else begin
                            state <= IDLE;
                            swap  <= 1'b0;
                            done  <= 1'b1;
                            fail  <= rail;
                            for (int k = 0; k < 4; k++)
                                if (enabled[k])
                                    trim[k] <= mean(below_off[k], kept[k]);
                        end

                    READ: begin
                        above_count <= above_count + 6'(above[chosen]);
                        if (tap != 5'(TAPS - 1))
                            tap <= tap + 1'b1;
                        else if (!swap) begin
                            tap  <= 5'd0;
                            swap <= 1'b1;
                        end else begin
                            // Taps above which the output lies, both swaps, in quarter percent from 44.75%
                            state         <= IDLE;
                            tap           <= CENTER;
                            swap          <= 1'b0;
                            reading       <= 8'd179 + 8'(above_count) + 8'(above[chosen]);
                            reading_valid <= 1'b1;
                        end
                    end

                    WALK_OFF, WALK_ON: begin
                        walk_up       <= next_up;
                        walk_first    <= 4'b0000;
                        walk_finished <= next_finished;
                        walk_failed   <= next_failed;
                        for (int k = 0; k < 4; k++) begin
                            trim[k] <= next_trim[k];
                            if (state == WALK_OFF)
                                below_off[k] <= next_below[k];
                            else
                                code[k] <= next_below[k];
                        end
                        if (&next_finished) begin
                            if (state == WALK_OFF) begin
                                state         <= WALK_ON;
                                swap          <= 1'b1;
                                walk_first    <= 4'b1111;
                                walk_finished <= ~enabled | next_failed;
                            end else begin
                                state <= MOVE;
                                swap  <= 1'b0;
                            end
                        end
                    end

                    MOVE:
                        if (arrived) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            fail  <= |walk_failed;
                        end else
                            for (int k = 0; k < 4; k++)
                                if (enabled[k] && trim[k] != target[k])
                                    trim[k] <= trim[k] < target[k] ? trim[k] + 1'b1 : trim[k] - 1'b1;

                    default: ;
                endcase
            end
        end

endmodule
