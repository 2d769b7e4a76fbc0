`timescale 1ps / 1fs

// Self-checking bench of bq_ctrl closed around the analog-side model. One case a run, chosen by +case=NAME,
// with the model's parameters from +params=PATH. Every check prints a line, and the run ends with
// "result NAME failures N cycles C" and "done".

module logic_tb;

    localparam real TREF_PS = 8000.0;
    localparam real REF_HZ  = 125e6;

    // Clocks and bus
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
        .en      (bias_en),
        .ref_clk (clk_ref),
        .ratio   (ratio),
        .band    (band),
        .icp     (icp),
        .preset  (preset),
        .pt      (pt),
        .trim_i  (trim_i),
        .trim_q  (trim_q),
        .trim_i2 (trim_i2),
        .trim_q2 (trim_q2),
        .pair2_on(pair2_on),
        .tap     (tap),
        .swap    (swap),
        .div     (clk_div),
        .dec     (dec)
    );

    // Model figures the checks need
    function automatic real kvco_at(real volts);
        return pll.vco.slope(volts);
    endfunction

    function automatic real pump_amperes(logic [3:0] code);
        return 0.5 * (pll.cp.source[code][1] + pll.cp.sink[code][1]);
    endfunction

    function automatic real duty_of(int channel);
        case (channel)
            0:       return pll.obuf_i.duty();
            1:       return pll.obuf_q.duty();
            2:       return pll.obuf_i2.duty();
            default: return pll.obuf_q2.duty();
        endcase
    endfunction

    // Reference with a start phase from the seed
    int      seed = 1;
    realtime ref_delay;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        ref_delay = 1000.0 + ($urandom(seed) % 8000);
        #(ref_delay);
        forever #(TREF_PS / 2) clk_ref = ~clk_ref;
    end

    // Results
    string name = "none";
    int    failures = 0;
    longint cycles = 0;

    always @(posedge clk_ref)
        cycles++;

    task automatic check(input string what, input bit ok, input string detail = "");
        $display("check %s %s %s", what, ok ? "pass" : "FAIL", detail);
        if (!ok)
            failures++;
    endtask

    // Bus
    task automatic write(input logic [3:0] where, input logic [15:0] value);
        @(negedge clk_ref);
        addr  = where;
        wdata = value;
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic read(input logic [3:0] where, output logic [15:0] value);
        @(negedge clk_ref);
        addr = where;
        #1 value = rdata;
    endtask

    localparam logic [3:0] CONTROL = 4'h0, INTEGER = 4'h1, FRACTION = 4'h2, STATUS = 4'h3;
    localparam logic [3:0] TRIM_PAIR1 = 4'h4, TRIM_PAIR2 = 4'h5, DUTY = 4'h6, RATIO = 4'h7;

    // CONTROL bits: start, dither, pair2_on, duty read, retrim, select
    function automatic logic [15:0] control(bit start, bit dither, bit pair2, bit read = 0, bit retrim = 0,
                                            logic [1:0] select = 0);
        return {9'd0, select, retrim, read, pair2, dither, start};
    endfunction

    // Waits up to limit reference cycles for a condition of the status; returns the cycles taken or -1
    task automatic wait_until_ready(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            if (ready) begin
                taken = i;
                return;
            end
        end
    endtask

    task automatic wait_until_failed(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            if (cal_fail) begin
                taken = i;
                return;
            end
        end
    endtask

    task automatic wait_until_unlocked(input int limit, output int taken);
        taken = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            if (!lock) begin
                taken = i;
                return;
            end
        end
    endtask

    task automatic wait_duty_idle(input int limit);
        for (int i = 0; i < limit && dut.duty_busy; i++)
            @(posedge clk_ref);
    endtask

    // Channel words for a VCO frequency in MHz: f = 2 x ratio x 125 MHz
    function automatic logic [15:0] fraction_of(real mhz);
        return 16'($rtoi((mhz / 250.0 - 14.0) * 65536.0 + 0.5));
    endfunction

    task automatic reset_and_start(input real mhz, input bit pair2, input bit dither = 1);
        rst_n = 1'b0;
        repeat (5) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);
        write(INTEGER, 16'd14);
        write(FRACTION, fraction_of(mhz));
        // A random wait puts the count windows at a random phase of the VCO
        repeat ($urandom % 1024) @(posedge clk_ref);
        write(CONTROL, control(1, dither, pair2));
    endtask

    // Calibration to ready
    localparam int CALIBRATION_LIMIT = 60000;

    task automatic calibrate(input real mhz, input bit pair2);
        int taken;
        reset_and_start(mhz, pair2);
        wait_until_ready(CALIBRATION_LIMIT, taken);
        check("ready", taken >= 0 && !cal_fail && lock, $sformatf("after %0d cycles, band %0d icp %0d", taken, band, icp));
    endtask

    // Averages over a stretch of lock: vtune, VCO frequency and MMD words
    real mean_vtune, mean_ratio, mean_frequency, lowest_vtune, highest_vtune;

    task automatic measure(input int windows);
        real     vtune_sum;
        longint  word_sum;
        int      samples;
        realtime first_edge, last_edge;
        vtune_sum = 0;
        samples = 0;
        lowest_vtune = 10;
        highest_vtune = -10;
        word_sum = 0;
        fork
            repeat (windows * 1024) begin
                @(posedge clk_ref);
                vtune_sum += pll.vtune;
                samples++;
                if (pll.vtune < lowest_vtune) lowest_vtune = pll.vtune;
                if (pll.vtune > highest_vtune) highest_vtune = pll.vtune;
            end
            begin
                // The word on the MMD at an edge sets the period that the edge starts
                @(posedge clk_div);
                first_edge = $realtime;
                repeat (windows * 1024 - 8) begin
                    word_sum += ratio;
                    @(posedge clk_div);
                end
                last_edge = $realtime;
            end
        join
        mean_vtune = vtune_sum / samples;
        mean_ratio = real'(word_sum) / (windows * 1024 - 8);
        // I-clock periods over the time they took, times two
        mean_frequency = 2.0 * word_sum / ((last_edge - first_edge) * 1e-12);
    endtask

    function automatic real programmed_ratio();
        return dut.ratio_int + dut.ratio_frac / 65536.0 + (dut.dither ? 0.5 / 65536.0 : 0.0);
    endfunction

    // The lock point near mid-window, the words' mean and the VCO on the channel
    task automatic check_lock_point(input string what, input bit near_mid = 1);
        real wanted;
        measure(2);
        wanted = programmed_ratio();
        if (near_mid)
            check({what, "_mid_window"}, mean_vtune > pll.vdd / 2 - 0.15 && mean_vtune < pll.vdd / 2 + 0.15,
                  $sformatf("vtune %.3f V, band %0d", mean_vtune, band));
        else
            $display("lock point %.3f V, band %0d", mean_vtune, band);
        check({what, "_mean_ratio"}, mean_ratio > wanted - 0.002 && mean_ratio < wanted + 0.002,
              $sformatf("%.5f against %.5f", mean_ratio, wanted));
        check({what, "_frequency"}, mean_frequency / (2 * REF_HZ) / wanted - 1 < 2e-4
                                    && mean_frequency / (2 * REF_HZ) / wanted - 1 > -2e-4,
              $sformatf("%.6f GHz against %.6f GHz", mean_frequency * 1e-9, 2 * REF_HZ * wanted * 1e-9));
    endtask

    // Icp times |Kvco| at the lock point after the trim, with the fitted pump current, against the trim's
    // target. The table product is the one the trim aims at, from its geometric code table. Over the
    // corners the supply moves the tap span and the pump current alike, so it cancels in the fitted product
    // and not in the table product, and the rppd corner moves the pump alone.
    task automatic check_gain(input string what, input bit judged = 1);
        real nominal, coded, fitted;
        nominal = dut.gain_trim.ICP_MIN * (dut.gain_trim.ICP_MAX / dut.gain_trim.ICP_MIN) ** (icp / 15.0);
        coded = nominal * -kvco_at(mean_vtune) * 1e-6 / dut.gain_trim.TARGET - 1;
        fitted = pump_amperes(icp) * -kvco_at(mean_vtune) / dut.gain_trim.TARGET - 1;
        if (judged)
            check({what, "_gain"}, fitted < 0.13 && fitted > -0.13,
                  $sformatf("icp code %0d, %.1f uA, %+.1f%% (table %+.1f%%)", icp, pump_amperes(icp) * 1e6,
                            100 * fitted, 100 * coded));
        else
            $display("gain icp code %0d, %.1f uA, %+.1f%% (table %+.1f%%)", icp, pump_amperes(icp) * 1e6,
                     100 * fitted, 100 * coded);
    endtask

    // Trimmed duty of each output that is on
    task automatic check_duty(input string what, input bit pair2);
        for (int k = 0; k < (pair2 ? 4 : 2); k++)
            check($sformatf("%s_duty%0d", what, k), duty_of(k) > 49.25 && duty_of(k) < 50.75,
                  $sformatf("%.2f%%", duty_of(k)));
    endtask

    // Rules that hold in every case
    logic [2:0] band_last;
    logic [4:0] trims_last [4];
    bit         ready_last = 0;
    int         trim_moves = 0;
    int         trim_jumps = 0;
    int         band_moves = 0;

    always @(posedge clk_ref) begin
        logic [4:0] trims [4];
        trims[0] = trim_i;
        trims[1] = trim_q;
        trims[2] = trim_i2;
        trims[3] = trim_q2;
        if (ready && ready_last) begin
            if (band !== band_last)
                band_moves++;
            for (int k = 0; k < 4; k++) begin
                if (trims[k] !== trims_last[k])
                    trim_moves++;
                if (trims[k] > trims_last[k] + 1 || trims[k] + 1 < trims_last[k])
                    trim_jumps++;
            end
        end
        band_last <= band;
        for (int k = 0; k < 4; k++)
            trims_last[k] <= trims[k];
        ready_last <= ready;
    end

    int ratio_errors = 0;

    always @(posedge clk_div)
        if (rst_n && (ratio < 13 || ratio > 16 || $isunknown(ratio)))
            ratio_errors++;

    // Cases
    task automatic cold(input real mhz, input bit pair2, input bit judge_gain, input string what);
        calibrate(mhz, pair2);
        repeat (1024) @(posedge clk_ref);
        check_lock_point(what);
        // The gain over corners is the model bench's row, so it is printed here and judged at tt.
        check_gain(what, judge_gain);
        check_duty(what, pair2);
        if (!pair2)
            check("second_pair_untouched", trim_i2 == 16 && trim_q2 == 16, $sformatf("%0d %0d", trim_i2, trim_q2));
    endtask

    // vtune at which a bank code reaches a frequency, on the fitted curve at the fit's temperature
    function automatic real lock_vtune(int code, real mhz);
        real low, high, v;
        low = 0.0;
        high = pll.vdd;
        repeat (40) begin
            v = (low + high) / 2.0;
            if (pll.vco.curve(code, v) > mhz * 1e6)
                low = v;
            else
                high = v;
        end
        return v;
    endfunction

    // Cold start, then hops through the channels where the lock point lies farthest from mid-window. Within a
    // band the lock point moves monotonically with the channel, so over each band's share of 3.52 to 3.68 GHz
    // it is farthest at a flip of the band search's choice, halfway between two codes' mid-window frequencies,
    // or at an end of the range when the band's own mid-window frequency lies inside the range. Each flip is
    // run 2 MHz to the side of the code whose lock point lies farther out, where the two codes' count errors
    // differ by 2.3 counts, so the search's choice is clear of its 1.8 MHz resolution. That leaves the lock
    // point about 9 mV short of its distance at the flip itself. The channels between need no run.
    task automatic sweep_case(input bit judge_gain);
        real centers [8];
        real channels [10];
        real boundary;
        int  count;
        int  nearest;
        real middle;
        int  taken;
        middle = (pll.vco.v_low + pll.vco.v_high) / 2.0;
        for (int code = 0; code < 8; code++)
            centers[code] = pll.vco.cubic(code, middle) / 1e6;

        count = 0;
        nearest = 0;
        for (int code = 1; code < 8; code++)
            if ((centers[code] - 3520.0) ** 2 < (centers[nearest] - 3520.0) ** 2)
                nearest = code;
        if (centers[nearest] > 3520.0)
            channels[count++] = 3520.0;
        for (int code = 7; code > 0; code--) begin
            boundary = (centers[code] + centers[code - 1]) / 2.0;
            if (boundary > 3520.0 && boundary < 3680.0) begin
                if ((lock_vtune(code, boundary) - middle) ** 2 > (lock_vtune(code - 1, boundary) - middle) ** 2)
                    channels[count++] = boundary - 2.0;
                else
                    channels[count++] = boundary + 2.0;
            end
        end
        nearest = 0;
        for (int code = 1; code < 8; code++)
            if ((centers[code] - 3680.0) ** 2 < (centers[nearest] - 3680.0) ** 2)
                nearest = code;
        if (centers[nearest] < 3680.0)
            channels[count++] = 3680.0;

        cold(channels[0], 0, judge_gain, $sformatf("sweep_%0.0f", channels[0]));
        for (int k = 1; k < count; k++) begin
            write(FRACTION, fraction_of(channels[k]));
            repeat (4) @(posedge clk_ref);
            check($sformatf("sweep_%0.0f_clears_ready", channels[k]), !ready);
            wait_until_ready(CALIBRATION_LIMIT, taken);
            check($sformatf("sweep_%0.0f_ready", channels[k]), taken >= 0 && !cal_fail && lock,
                  $sformatf("after %0d cycles, band %0d icp %0d", taken, band, icp));
            repeat (1024) @(posedge clk_ref);
            check_lock_point($sformatf("sweep_%0.0f", channels[k]));
        end
    endtask

    task automatic kvco_case(input real mhz_per_volt);
        pll.set_kvco_scale(mhz_per_volt * 1e6 / -kvco_at(pll.vdd / 2));
        calibrate(3600, 0);
        repeat (1024) @(posedge clk_ref);
        // A 60 MHz bank step is 0.4 V at 150 MHz/V, so only the gain is held here.
        check_lock_point(name, 0);
        check_gain(name);
    endtask

    task automatic drift_case();
        int  lost = 0;
        pll.set_temperature(-40.0);
        calibrate(3600, 0);
        lowest_vtune = 10;
        highest_vtune = -10;
        // Ramp to 125 C over 100 us, slow against the loop's 0.9 MHz, then hold two windows
        for (int celsius = -40; celsius <= 125 + 27; celsius++) begin
            if (celsius <= 125)
                pll.set_temperature(celsius);
            repeat (76) begin
                @(posedge clk_ref);
                if (!ready || !lock) lost++;
                if (pll.vtune < lowest_vtune) lowest_vtune = pll.vtune;
                if (pll.vtune > highest_vtune) highest_vtune = pll.vtune;
            end
        end
        check("drift_locked", lost == 0, $sformatf("%0d cycles without ready or lock", lost));
        check("drift_window", lowest_vtune >= 0.3 && highest_vtune <= pll.vdd - 0.3,
              $sformatf("vtune %.3f to %.3f V", lowest_vtune, highest_vtune));
    endtask

    task automatic outside_case();
        int taken;
        logic [15:0] status;
        // Every bank code 10% slow puts 3.68 GHz beyond the coverage
        pll.set_frequency_offset_ppm(-100000.0);
        reset_and_start(3680, 0);
        wait_until_failed(100000, taken);
        check("outside_cal_fail", taken >= 0, $sformatf("after %0d cycles", taken));
        repeat (5000) @(posedge clk_ref);
        read(STATUS, status);
        check("outside_sticky", status[2] && !status[0] && !status[1], $sformatf("status %h", status));
    endtask

    task automatic skew_case();
        int  drops = 0;
        int  uneven = 0;
        pll.set_div_skew_ps(800.0);
        calibrate(3680, 0);
        repeat (1024) @(posedge clk_ref);
        check_lock_point(name);
        for (int skew = 0; skew <= 2000; skew += 100) begin
            pll.set_div_skew_ps(skew);
            repeat (1024) begin
                @(posedge clk_ref);
                if (!lock || !ready) drops++;
                if (dut.lock_detect.window_end && dut.lock_detect.deviation != 0) uneven++;
            end
        end
        check("skew_holds_lock", drops == 0, $sformatf("%0d cycles without lock", drops));
        // The sweep must have moved some windows by one, or it has not tested the boundary.
        check("skew_reaches_boundary", uneven > 0, $sformatf("%0d windows off by one", uneven));
    endtask

    task automatic field_case();
        logic [15:0] value;
        logic [4:0]  held [4];
        real         stepped;
        calibrate(3520, 1);
        repeat (1024) @(posedge clk_ref);
        check_lock_point(name);
        check_duty("two_pair", 1);

        // Read back, step the duty, read again at the held trims
        write(CONTROL, control(0, 1, 1, 1, 0, 2'd0));
        repeat (2) @(posedge clk_ref);
        wait_duty_idle(1000);
        read(DUTY, value);
        check("field_read", value[8] && value[7:0] / 4.0 > duty_of(0) - 0.75 && value[7:0] / 4.0 < duty_of(0) + 0.75,
              $sformatf("%.2f%% against %.2f%%", value[7:0] / 4.0, duty_of(0)));
        held[0] = trim_i;
        held[1] = trim_q;
        held[2] = trim_i2;
        held[3] = trim_q2;
        // A warm-up step of the buffers' duty, +2.5% on every output
        for (int k = 0; k < 4; k++)
            pll.set_duty_offset(k, 2.5);
        repeat (64) @(posedge clk_ref);
        stepped = duty_of(0);
        write(CONTROL, control(0, 1, 1, 1, 0, 2'd0));
        repeat (2) @(posedge clk_ref);
        wait_duty_idle(1000);
        read(DUTY, value);
        check("field_read_after_step", value[8] && value[7:0] / 4.0 > stepped - 0.75 && value[7:0] / 4.0 < stepped + 0.75,
              $sformatf("%.2f%% against %.2f%%", value[7:0] / 4.0, stepped));
        check("field_read_holds_trim", held[0] == trim_i && held[1] == trim_q && held[2] == trim_i2 && held[3] == trim_q2);

        // Retrim one code at a time
        trim_moves = 0;
        write(CONTROL, control(0, 1, 1, 0, 1));
        repeat (2) @(posedge clk_ref);
        wait_duty_idle(4000);
        check("field_retrim_moved", trim_moves > 0, $sformatf("%0d steps", trim_moves));
        check("field_retrim_one_code", trim_jumps == 0, $sformatf("%0d steps over one code", trim_jumps));
        check_duty("field_retrimmed", 1);
        check("field_ready_kept", ready && lock && !cal_fail);
    endtask

    task automatic hop_case();
        int  taken;
        bit  searched = 0;
        bit  trimmed_low = 0;
        bit  trimmed_high = 0;
        cold(3600, 0, 1, name);
        write(FRACTION, fraction_of(3650));
        repeat (4) @(posedge clk_ref);
        check("hop_clears_ready", !ready);
        for (taken = 0; taken < CALIBRATION_LIMIT && !ready; taken++) begin
            @(posedge clk_ref);
            if (dut.sequencer.state == dut.sequencer.BAND) searched = 1;
            if (pt == 2'b01) trimmed_low = 1;
            if (pt == 2'b10) trimmed_high = 1;
        end
        check("hop_band_search", searched);
        check("hop_gain_trim", trimmed_low && trimmed_high);
        check("hop_ready", ready && lock && !cal_fail, $sformatf("after %0d cycles, band %0d", taken, band));
        repeat (1024) @(posedge clk_ref);
        check_lock_point("hop");
    endtask

    task automatic slip_case(input real ppm);
        int taken;
        calibrate(3600, 0);
        repeat (1024) @(posedge clk_ref);
        // Held off frequency: the pump is off, as with vtune at the end of its window
        pll.set_pump_scale(0.0);
        pll.set_frequency_offset_ppm(ppm);
        wait_until_unlocked(16 * 1024, taken);
        check("slip_detected", taken >= 0, $sformatf("after %0d cycles", taken));
        repeat (16) @(posedge clk_ref);
        check("slip_clears_ready", !ready);

        // Recovery: the sequencer calibrates again once the VCO can follow
        pll.set_pump_scale(1.0);
        pll.set_frequency_offset_ppm(0.0);
        wait_until_ready(CALIBRATION_LIMIT, taken);
        check("slip_recovered", taken >= 0 && lock && !cal_fail, $sformatf("after %0d cycles", taken));
    endtask

    task automatic registers_case();
        logic [15:0] value;
        rst_n = 1'b0;
        repeat (5) @(posedge clk_ref);
        rst_n = 1'b1;
        repeat (3) @(posedge clk_ref);
        read(CONTROL, value);
        check("reset_control", value == control(0, 1, 0), $sformatf("%h", value));
        read(INTEGER, value);
        check("reset_integer", value == 16'd14, $sformatf("%h", value));
        read(FRACTION, value);
        check("reset_fraction", value == fraction_of(3600), $sformatf("%h", value));
        read(STATUS, value);
        check("reset_status", value == {4'd0, 4'd8, 3'd3, 5'd0}, $sformatf("%h", value));
        read(TRIM_PAIR1, value);
        check("reset_trims", value == {3'd0, 5'd16, 3'd0, 5'd16}, $sformatf("%h", value));

        // Clamp: only 14 keeps the MASH's -1 to +2 within 13 to 16
        write(INTEGER, 16'd20);
        read(RATIO, value);
        check("clamp_high", value == 16'd14, $sformatf("%0d", value));
        read(STATUS, value);
        check("clamp_flag", value[3]);
        write(INTEGER, 16'd13);
        read(RATIO, value);
        check("clamp_low", value == 16'd14, $sformatf("%0d", value));
        write(FRACTION, 16'd0);
        write(CONTROL, control(0, 0, 0));
        read(RATIO, value);
        check("clamp_without_fraction", value == 16'd14, $sformatf("%0d", value));
        write(INTEGER, 16'd14);
        read(STATUS, value);
        check("clamp_flag_clears", !value[3]);

        // Field commands are refused unless ready
        write(CONTROL, control(0, 0, 0, 1, 1));
        repeat (2) @(posedge clk_ref);
        check("commands_need_ready", !dut.duty_busy);
        read(CONTROL, value);
        check("commands_read_zero", value == control(0, 0, 0), $sformatf("%h", value));
    endtask

    initial begin
        real wall;
        void'($value$plusargs("case=%s", name));
        // A reset held from time zero gives no edge, so it is asserted a moment later.
        #1 rst_n = 1'b0;

        if (name == "cold_start_tt_one_pair_then_hop")     hop_case();
        else if (name == "cold_start_tt_one_pair_then_channel_sweep")   sweep_case(1);
        else if (name == "cold_start_slow_one_pair_then_channel_sweep") sweep_case(0);
        else if (name == "cold_start_fast_one_pair_then_channel_sweep") sweep_case(0);
        else if (name == "two_pair_3520_field_read_retrim") field_case();
        else if (name == "clock_skew_sweep_3680")          skew_case();
        else if (name == "drift_ramp_minus40_to_125c")     drift_case();
        else if (name == "outside_coverage_cal_fail")      outside_case();
        else if (name == "slip_500ppm_then_recovery")      slip_case(500.0);
        else if (name == "kvco_150")                       kvco_case(150.0);
        else if (name == "kvco_250")                       kvco_case(250.0);
        else if (name == "registers_and_clamp")            registers_case();
        else                              check("known_case", 0, name);

        check("band_held_while_ready", band_moves == 0, $sformatf("%0d moves", band_moves));
        check("ratio_in_range", ratio_errors == 0, $sformatf("%0d words outside 13..16", ratio_errors));
        check("model_assertions", pll.mmd.count_errors + pll.ratio_errors + pll.dcm.tap_errors
                                  + pll.cp.compliance_errors == 0,
              $sformatf("MMD counts %0d, ratio %0d, tap %0d, pump compliance %0d", pll.mmd.count_errors,
                        pll.ratio_errors, pll.dcm.tap_errors, pll.cp.compliance_errors));
        $display("result %s failures %0d cycles %0d", name, failures, cycles);
        $display("done");
        $finish;
    end

    // A case that hangs ends as a failure
    initial begin
        #(longint'(1_000_000) * 8000);
        check("finished_in_time", 0, "1,000,000 cycles");
        $display("result %s failures %0d cycles %0d", name, failures, cycles);
        $display("done");
        $finish;
    end

endmodule
