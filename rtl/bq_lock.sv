`timescale 1ns / 1ps

// Lock detector on MMD edge counts over back-to-back windows of reference cycles. Each window shares its
// boundary samples with its neighbours, so in a locked loop the total over any run of windows is within one
// count of the reference count even when clock skew moves single windows by one. Lock is declared after
// four windows each within one count whose total is also within one. Once locked, a window off by two, or a
// total over the last sixteen windows off by two, is loss of lock. The wait for lock times out.
module bq_lock #(
    parameter int WIDTH   = 13,
    parameter int WINDOW  = 1024,
    parameter int ACQUIRE = 4,
    parameter int HISTORY = 16,
    parameter int TIMEOUT = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] edges,
    output logic             lock,
    output logic             lost,
    output logic             timeout
);

    localparam int TIMER_WIDTH = $clog2(WINDOW);
    localparam int SUM_WIDTH   = $clog2(HISTORY) + 3;

    logic [TIMER_WIDTH-1:0] timer;
    logic                   started;
    logic [$clog2(TIMEOUT+1)-1:0] windows;
    logic [$clog2(ACQUIRE+1)-1:0] good_run;

    // Deviations of the windows before the present one, -1, 0 or +1 for a window within one
    logic signed [1:0] history [HISTORY-1];

    // The boundary is kept with the window's length added, so a window's deviation takes one subtraction
    logic [WIDTH-1:0]        expected;
    logic signed [WIDTH-1:0] deviation;
    logic                    within_one;
    logic signed [1:0]       step;

    assign deviation  = $signed(edges - expected);
    assign within_one = deviation >= -1 && deviation <= 1;
    assign step       = within_one ? deviation[1:0] : 2'sb00;

    // Sums over the history, registered to keep them off the window's decision. The history moves only at a
    // window's end, WINDOW cycles before the sums are next used.
    logic signed [SUM_WIDTH-1:0] history_recent, recent_sum;
    logic signed [SUM_WIDTH-1:0] history_total, total_sum;

    always_comb begin
        recent_sum = '0;
        total_sum  = '0;
        for (int i = 0; i < HISTORY - 1; i++) begin
            if (i < ACQUIRE - 1)
                recent_sum = recent_sum + SUM_WIDTH'(history[i]);
            total_sum = total_sum + SUM_WIDTH'(history[i]);
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history_recent <= '0;
            history_total  <= '0;
        end else begin
            history_recent <= recent_sum;
            history_total  <= total_sum;
        end

    // Totals including the window that ends now
    logic signed [SUM_WIDTH-1:0] recent;
    logic signed [SUM_WIDTH-1:0] total;

    assign recent = history_recent + SUM_WIDTH'(step);
    assign total  = history_total + SUM_WIDTH'(step);

    logic window_end;

    assign window_end = started && timer == 0;  // WINDOW is a power of two, so the timer wraps to WINDOW - 1

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer    <= '0;
            started  <= 1'b0;
            expected <= '0;
            windows  <= '0;
            good_run <= '0;
            lock     <= 1'b0;
            lost     <= 1'b0;
            timeout  <= 1'b0;
            for (int i = 0; i < HISTORY - 1; i++)
                history[i] <= 2'sb00;
        end else begin
            lost    <= 1'b0;
            timeout <= 1'b0;
            if (!enable) begin
                started  <= 1'b0;
                windows  <= '0;
                good_run <= '0;
                lock     <= 1'b0;
                for (int i = 0; i < HISTORY - 1; i++)
                    history[i] <= 2'sb00;
            end else if (!started) begin
                started  <= 1'b1;
                timer    <= TIMER_WIDTH'(WINDOW - 1);
                expected <= edges + WIDTH'(WINDOW);
            end else begin
                timer <= timer - 1'b1;
                if (window_end) begin
                    expected   <= edges + WIDTH'(WINDOW);
                    history[0] <= step;
                    for (int i = 1; i < HISTORY - 1; i++)
                        history[i] <= history[i-1];

                    if (lock) begin
                        // Lock must be won again from four new windows.
                        if (!within_one || total >= 2 || total <= -2) begin
                            lock     <= 1'b0;
                            lost     <= 1'b1;
                            windows  <= '0;
                            good_run <= '0;
                            for (int i = 0; i < HISTORY - 1; i++)
                                history[i] <= 2'sb00;
                        end
                    end else begin
                        windows  <= windows + 1'b1;
                        good_run <= !within_one ? '0 : good_run == ACQUIRE ? good_run : good_run + 1'b1;
                        if (within_one && good_run >= ACQUIRE - 1 && recent <= 1 && recent >= -1) begin
                            // The total once locked starts from the windows that made lock.
                            lock <= 1'b1;
                            for (int i = ACQUIRE; i < HISTORY - 1; i++)
                                history[i] <= 2'sb00;
                        end else if (windows == TIMEOUT - 1)
                            timeout <= 1'b1;
                    end
                end
            end
        end

endmodule
