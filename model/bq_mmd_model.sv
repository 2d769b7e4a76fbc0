`timescale 1ps / 1fs

// MMD: counts the registered word of I-clock edges, puts out its edge a delay after the last of them, and
// registers the next word on that output edge, so the word registered at edge k sets the period from k to k+1.
// Every period's count and every word are checked.
module bq_mmd_model (
    input  logic [4:0] ratio,
    output logic       out = 1'b0
);
    import bq_model_pkg::*;

    real  delay_ps;
    real  high_periods;
    int   word = 14;
    bit   armed = 1'b0;
    event loaded;

    int   count_errors = 0;
    int   range_errors = 0;
    longint periods = 0;

    initial begin
        delay_ps = get("mmd_delay") * 1e12;
        high_periods = get("mmd_high");
    end

    // The top calls this at the I-clock edge that ends the count, with the phase counted since the last one
    task automatic count_done(real counted, real iclock_period_ps);
        if (counted < word - 1e-3 || counted > word + 1e-3) begin
            count_errors++;
            if (count_errors <= 5)
                $error("bq_mmd_model: period of %.4f I-clock edges against the word %0d at %.0f ps", counted, word,
                       $realtime);
        end
        periods++;
        armed = 1'b0;
        out <= #(delay_ps) 1'b1;
        out <= #(delay_ps + high_periods * iclock_period_ps) 1'b0;
    endtask

    function automatic void start(int first_word);
        word = first_word;
        armed = 1'b1;
    endfunction

    always @(posedge out) begin
        if ($isunknown(ratio) || ratio < 8) begin
            range_errors++;
            if (range_errors <= 5)
                $error("bq_mmd_model: word %b outside 8 to 31 at %.0f ps", ratio, $realtime);
            word = 14;
        end else
            word = ratio;
        armed = 1'b1;
        -> loaded;
    end

endmodule
