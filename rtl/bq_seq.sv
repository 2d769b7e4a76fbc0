`timescale 1ns / 1ps

// Calibration sequencer. After a start it turns the bias on, lets it settle with vtune held at mid-window,
// runs the band search and the loop-gain trim, closes the loop, waits for lock, trims the duty and asserts
// ready. The loop is closed just after a divider edge has crossed a reference edge, so that it starts with
// a phase error of about a nanosecond rather than anything up to a reference period. A failed step or a
// loss of lock starts the sequence again; after two failed retries it stops with a sticky cal_fail. A change
// of the ratio in use runs the whole sequence again, so the bank code and the pump code always belong to
// the channel (the bank is never switched while ready is high).
module bq_seq #(
    parameter int SETTLE  = 6250,  // 50 us, five time constants of the VCO tail gate low-pass
    parameter int ALIGN   = 1024,  // 8 us, in which a VCO over 0.1% off the channel gives a crossing
    parameter int CLOSE   = 2048,  // 16 us for the loop to pull in before the lock windows
    parameter int RETRIES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic ratio_changed,
    input  logic crossing,

    input  logic band_done,
    input  logic band_fail,
    input  logic gain_done,
    input  logic gain_fail,
    input  logic lock,
    input  logic lost,
    input  logic timeout,
    input  logic duty_done,
    input  logic duty_fail,

    output logic bias_en,
    output logic preset,
    output logic band_start,
    output logic gain_start,
    output logic lock_enable,
    output logic duty_start,
    output logic ready,
    output logic cal_fail
);

    localparam int LONGEST     = SETTLE > CLOSE ? (SETTLE > ALIGN ? SETTLE : ALIGN) : (CLOSE > ALIGN ? CLOSE : ALIGN);
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [3:0] {IDLE, SETTLING, BAND, GAIN, ALIGNING, CLOSING, LOCK_WAIT, DUTY, READY, FAILED} state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [1:0]             failures;

    // A step that failed, or lock lost after the wait
    logic failed;

    always_comb
        case (state)
            BAND:            failed = band_done && band_fail;
            GAIN:            failed = gain_done && gain_fail;
            LOCK_WAIT:       failed = timeout;
            DUTY, READY:     failed = lost;
            default:         failed = 1'b0;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            failures   <= 2'd0;
            band_start <= 1'b0;
            gain_start <= 1'b0;
            duty_start <= 1'b0;
            cal_fail   <= 1'b0;
        end else begin
            band_start <= 1'b0;
            gain_start <= 1'b0;
            duty_start <= 1'b0;

            if (start || (ratio_changed && state != IDLE && state != FAILED)) begin
                state    <= SETTLING;
                timer    <= TIMER_WIDTH'(SETTLE);
                failures <= 2'd0;
                if (start)
                    cal_fail <= 1'b0;
            end else if (failed) begin
                if (failures == 2'(RETRIES)) begin
                    state    <= FAILED;
                    cal_fail <= 1'b1;
                end else begin
                    state    <= SETTLING;
                    timer    <= TIMER_WIDTH'(SETTLE);
                    failures <= failures + 1'b1;
                end
            end else
                case (state)
                    SETTLING:
                        if (timer == 0) begin
                            state      <= BAND;
                            band_start <= 1'b1;
                        end else
                            timer <= timer - 1'b1;

                    BAND:
                        if (band_done) begin
                            state      <= GAIN;
                            gain_start <= 1'b1;
                        end

                    GAIN:
                        if (gain_done) begin
                            state <= ALIGNING;
                            timer <= TIMER_WIDTH'(ALIGN);
                        end

                    ALIGNING:
                        if (crossing || timer == 0) begin
                            state <= CLOSING;
                            timer <= TIMER_WIDTH'(CLOSE);
                        end else
                            timer <= timer - 1'b1;

                    CLOSING:
                        if (timer == 0)
                            state <= LOCK_WAIT;
                        else
                            timer <= timer - 1'b1;

                    LOCK_WAIT:
                        if (lock) begin
                            state      <= DUTY;
                            duty_start <= 1'b1;
                        end

                    // The duty search needs the loop locked, so a rail there is not retried.
                    DUTY:
                        if (duty_done && duty_fail) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                        end else if (duty_done)
                            state <= READY;

                    // A retrim that reaches a rail leaves the loop locked and ready, and flags it.
                    READY:
                        if (duty_done && duty_fail)
                            cal_fail <= 1'b1;

                    default: ;
                endcase
        end

    // Controls of the analog side come from flip-flops, so they never glitch while the state changes.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bias_en     <= 1'b0;
            preset      <= 1'b1;
            lock_enable <= 1'b0;
            ready       <= 1'b0;
        end else begin
            bias_en     <= state != IDLE;
            preset      <= state == IDLE || state == SETTLING || state == BAND || state == GAIN
                       || state == ALIGNING || state == FAILED;
            lock_enable <= state == LOCK_WAIT || state == DUTY || state == READY;
            ready       <= state == READY;
        end

endmodule
