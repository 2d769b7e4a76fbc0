`timescale 1ps / 1fs

// bq_ctrl around the loop model from cold start: reset, a start write, calibration to ready, then the locked loop
// for +hold=N reference cycles. The channel is +nint= and +frac= (3.6 GHz by default). Each PFD error of the hold
// goes to +record=PATH with vtune and the I clock's cycles since start.
module bq_model_ctrl;

    localparam real TREF_PS = 8000.0;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  addr = 4'h0;
    logic [15:0] wdata = 16'h0;
    logic        we = 1'b0;
    logic [15:0] rdata;

    logic       bias_en, preset, pair2_on, swap, ready, lock, cal_fail, clk_div;
    logic [2:0] band;
    logic [3:0] icp, dec;
    logic [1:0] pt;
    logic [4:0] ratio, trim_i, trim_q, trim_i2, trim_q2, tap;

    bq_ctrl dut (.*);

    bq_pll_model pll (
        .en(bias_en), .ref_clk(clk_ref), .ratio(ratio), .band(band), .icp(icp), .preset(preset), .pt(pt),
        .trim_i(trim_i), .trim_q(trim_q), .trim_i2(trim_i2), .trim_q2(trim_q2), .pair2_on(pair2_on), .tap(tap),
        .swap(swap), .div(clk_div), .dec(dec)
    );

    always #(TREF_PS / 2) clk_ref = ~clk_ref;

    longint cycles = 0;
    always @(posedge clk_ref)
        cycles++;

    task automatic write(logic [3:0] where, logic [15:0] value);
        @(negedge clk_ref);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    int     record = 0;
    string  path;
    int     nint = 14, frac = 26214, hold = 2000, limit = 200000;
    real    temperature;
    real    error_sum = 0.0, error_min = 1e9, error_max = -1e9, vtune_sum = 0.0;
    longint held = 0, ready_cycle = 0;
    bit     holding = 1'b0;

    initial begin
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("limit=%d", limit));
        if ($value$plusargs("temperature=%g", temperature))
            pll.set_temperature(temperature);
        if ($value$plusargs("record=%s", path)) begin
            record = $fopen(path, "w");
            if (record == 0)
                $fatal(1, "bq_model_ctrl: cannot write %s", path);
        end

        // A reset held from time zero gives no edge, so we drive one
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        write(4'h1, 16'(nint));
        write(4'h2, 16'(frac));
        write(4'h0, 16'h0003);

        while (!ready && !cal_fail && cycles < limit)
            @(posedge clk_ref);
        ready_cycle = cycles;
        $display("ctrl_ready %0d cal_fail %0d cycles %0d band %0d icp %0d vtune %.5f", ready, cal_fail, cycles, band, icp,
                 pll.vtune_now());
        if (!ready) begin
            $display("model_ctrl_done failed");
            $finish;
        end

        holding = 1'b1;
        repeat (hold) @(posedge clk_ref);
        $display("model_ctrl_done held %0d error_mean_ps %.3f error_min_ps %.3f error_max_ps %.3f vtune %.6f lock %0d ready %0d",
                 held, error_sum / held, error_min, error_max, vtune_sum / held, lock, ready);
        $display("model_errors count %0d compliance %0d ratio %0d tap %0d", pll.mmd.count_errors,
                 pll.cp.compliance_errors, pll.ratio_errors, pll.dcm.tap_errors);
        if (record != 0)
            $fclose(record);
        $finish;
    end

    always @(pll.pfd.cycles)
        if (holding) begin
            held++;
            error_sum += pll.pfd.error_ps;
            vtune_sum += pll.vtune;
            if (pll.pfd.error_ps < error_min) error_min = pll.pfd.error_ps;
            if (pll.pfd.error_ps > error_max) error_max = pll.pfd.error_ps;
            if (record != 0)
                $fwrite(record, "%.3f %.3f %.6f %.9f\n", $realtime, pll.pfd.error_ps, pll.vtune, pll.iclock_cycles_now());
        end

endmodule
