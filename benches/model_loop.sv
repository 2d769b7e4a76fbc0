`timescale 1ps / 1fs

// The loop model closed with the MASH RTL on its divider, from a given filter state or a preset, with a
// reference that starts LEAD after the divider's first edge and steps late by STEP after STEP_AFTER periods.
// Each reference edge, divider edge with its word, and the PFD error of each cycle go to +record=PATH.
module bq_model_loop #(
    parameter int FRAC       = 26214,
    parameter int NINT       = 14,
    parameter int DITHER     = 1,
    parameter int ACC1       = 0,
    parameter int ACC2       = 0,
    parameter int SEED       = 23'h1d2b5f,
    parameter int BAND       = 3,
    parameter int ICP        = 8,
    parameter int LEAD       = 800,
    parameter int PERIOD     = 8000,
    parameter int STEP_AFTER = 0,
    parameter int STEP       = 0,
    parameter int CYCLES     = 100,
    parameter int PRESET_NS  = 0
);

    logic       en = 1'b0;
    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       preset = PRESET_NS > 0;
    logic [4:0] ratio;
    logic       div;
    logic [3:0] dec;

    bq_mash11 #(
        .ACC1_RESET(16'(ACC1)),
        .ACC2_RESET(16'(ACC2)),
        .LFSR_SEED (23'(SEED))
    ) mash (
        .clk      (div),
        .rst_n    (rst_n),
        .frac     (16'(FRAC)),
        .nint     (5'(NINT)),
        .dither_en(DITHER != 0),
        .ratio    (ratio)
    );

    bq_pll_model model (
        .en(en), .ref_clk(ref_clk), .ratio(ratio), .band(3'(BAND)), .icp(4'(ICP)), .preset(preset), .pt(2'b00),
        .trim_i(5'd16), .trim_q(5'd16), .trim_i2(5'd16), .trim_q2(5'd16), .pair2_on(1'b0), .tap(5'd10),
        .swap(1'b0), .div(div), .dec(dec)
    );

    int    record = 0;
    string path;
    real   value;
    real   v_in, v_mid, v_out;
    int    references = 0;
    bit    started = 1'b0;

    initial begin
        if ($value$plusargs("record=%s", path)) begin
            record = $fopen(path, "w");
            if (record == 0)
                $fatal(1, "bq_model_loop: cannot write %s", path);
        end
        if ($value$plusargs("pump_scale=%g", value))
            model.set_pump_scale(value);
        if ($value$plusargs("temperature=%g", value))
            model.set_temperature(value);
        model.set_start_delay_ps(0.0);
        // A reset held from time zero gives the MASH no edge, so we drive one
        #0.5 rst_n = 1'b0;
        #0.5;
        if ($value$plusargs("vin=%g", v_in) && $value$plusargs("vmid=%g", v_mid) && $value$plusargs("vout=%g", v_out))
            model.set_filter_state(v_in, v_mid, v_out);
        rst_n = 1'b1;
        en = 1'b1;
    end

    // Reference
    always @(posedge div)
        if (!started) begin
            started = 1'b1;
            fork
                begin
                    #(LEAD);
                    for (int cycle = 0; ; cycle++) begin
                        if (STEP != 0 && cycle == STEP_AFTER)
                            #(STEP);
                        ref_clk = 1'b1;
                        #(PERIOD / 2);
                        ref_clk = 1'b0;
                        #(PERIOD - PERIOD / 2);
                    end
                end
            join_none
        end

    // Preset released on a reference edge
    initial
        if (PRESET_NS > 0) begin
            #(PRESET_NS * 1000.0);
            @(posedge ref_clk);
            preset = 1'b0;
        end

    // Records
    always @(posedge div)
        if (record != 0)
            $fwrite(record, "d %.3f %0d\n", $realtime, model.mmd.word);

    always @(posedge ref_clk) begin
        references++;
        if (record != 0)
            $fwrite(record, "r %.3f %.6f\n", $realtime, model.vtune_now());
        if (references > CYCLES + STEP_AFTER + 1) begin
            $display("model_loop_done %0d cycles %0d count_errors %0d compliance_errors %0d ratio_errors %0d",
                     references - 1, model.mmd.periods, model.mmd.count_errors, model.cp.compliance_errors,
                     model.ratio_errors);
            if (record != 0)
                $fclose(record);
            record = 0;
            $finish;
        end
    end

    always @(model.pfd.cycles)
        if (record != 0)
            $fwrite(record, "e %.3f %.3f\n", $realtime, model.pfd.error_ps);

endmodule
