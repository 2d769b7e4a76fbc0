`timescale 1ps / 1fs

// Real-number model of the analog side of badger-quad, with the block models joined as in bq_pll. It steps from
// event to event (reference and divider edges, pump pulse edges, control changes): the filter is integrated
// exactly over each interval, and the I clock's phase over it with the VCO curve taken straight about the
// interval's starting vtune. The next counted I-clock edge is predicted again after every time step with an
// event.
module bq_pll_model (
    input  logic       en,
    input  logic       ref_clk,
    input  logic [4:0] ratio,
    input  logic [2:0] band,
    input  logic [3:0] icp,
    input  logic       preset,
    input  logic [1:0] pt,
    input  logic [4:0] trim_i,
    input  logic [4:0] trim_q,
    input  logic [4:0] trim_i2,
    input  logic [4:0] trim_q2,
    input  logic       pair2_on,
    input  logic [4:0] tap,
    input  logic       swap,
    output logic       div = 1'b0,
    output logic [3:0] dec
);
    import bq_model_pkg::*;

    logic       up, dn, mmd_out;
    logic [2:0] band_held = 3'd0;

    bq_pfd_model pfd (.ref_in(ref_clk), .div_in(mmd_out), .up(up), .dn(dn));
    bq_cp_model cp (.en(en), .up(up), .dn(dn), .icp(icp), .preset(preset), .pt(pt));
    bq_lpf_model lpf ();
    bq_vco_model vco (.band(band_held));
    bq_div2_model div2 ();
    bq_mmd_model mmd (.ratio(ratio), .out(mmd_out));
    bq_obuf_model obuf_i (.on(1'b1), .trim(trim_i));
    bq_obuf_model obuf_q (.on(1'b1), .trim(trim_q));
    bq_obuf_model obuf_i2 (.on(pair2_on), .trim(trim_i2));
    bq_obuf_model obuf_q2 (.on(pair2_on), .trim(trim_q2));
    bq_dcm_model dcm (.ref_clk(ref_clk), .tap(tap), .swap(swap), .dec(dec));

    // Observation
    real vtune = 0.0;
    real vco_hz = 0.0;
    real pfd_error_ps = 0.0;
    int  ratio_errors = 0;

    real vdd;
    real start_ps;
    real skew_ps = 0.0;
    bit  running = 1'b0;
    real phase_time = 0.0;
    int  token = 0;
    int  fire_token = 0;

    initial begin
        vdd = get("vdd");
        start_ps = get("vco_start") * 1e12;
    end

    // Every block has read its parameters 1 fs in
    initial begin
        #0.001;
        update_drive();
    end

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real vtune_now();
        return lpf.node_at(2, now() - lpf.t_start);
    endfunction

    // The VCO curve is taken straight about the anchor, the phase integral's last point
    real anchor_v = 0.0;
    real anchor_integral = 0.0;
    real anchor_f = 0.0;
    real anchor_k = 0.0;

    function automatic void set_anchor(real v, real integral);
        anchor_v = v;
        anchor_integral = integral;
        vco.tune(v);
        anchor_f = vco.hz;
        anchor_k = vco.hz_per_volt;
    endfunction

    // I-clock phase from phase_time to t, within the filter's present interval
    function automatic void advance_phase(real t);
        if (running && t > phase_time) begin
            lpf.evaluate_out(t - lpf.t_start);
            div2.advance(anchor_f * (t - phase_time)
                         + anchor_k * (lpf.integral - anchor_integral - anchor_v * (t - phase_time)));
            set_anchor(lpf.v_out, lpf.integral);
        end
        phase_time = t;
    endfunction

    // I-clock cycles since the oscillator started, at the present time
    real counted = 0.0;

    function automatic real iclock_cycles_now();
        real t;
        t = now();
        if (!running || t <= phase_time)
            return counted + div2.phase;
        lpf.evaluate_out(t - lpf.t_start);
        return counted + div2.phase + 0.5 * (anchor_f * (t - phase_time)
               + anchor_k * (lpf.integral - anchor_integral - anchor_v * (t - phase_time)));
    endfunction

    // Time at which the I phase reaches target, by Newton's method on the same straight curve
    function automatic real predict(real target);
        real t, g, step;
        if (anchor_f <= 0.0)
            $fatal(1, "bq_pll_model: VCO frequency %g Hz at vtune %.3f V", anchor_f, anchor_v);
        t = phase_time + 2.0 * (target - div2.phase) / anchor_f;
        for (int iteration = 0; iteration < 6; iteration++) begin
            lpf.evaluate_out(t - lpf.t_start);
            g = div2.phase - target + 0.5 * (anchor_f * (t - phase_time)
                + anchor_k * (lpf.integral - anchor_integral - anchor_v * (t - phase_time)));
            step = g / (0.5 * (anchor_f + anchor_k * (lpf.v_out - anchor_v)));
            t = t - step;
            if (step < 1e-17 && step > -1e-17)
                break;
        end
        return t;
    endfunction

    // A change cancels the edge on order at once, and the next one is predicted after the time step's last
    // change, because a divider edge often moves the pump and loads the word at the same time.
    function automatic void schedule();
        token++;
    endfunction

    always @(token) begin
        real wait_ps;
        #0;
        if (running && mmd.armed) begin
            wait_ps = (predict(mmd.word) - now()) * 1e12;
            fire_token <= #(wait_ps > 0.0 ? wait_ps : 0.0) token;
        end
    end

    // Counted I-clock edge
    always @(fire_token)
        if (fire_token == token && running && mmd.armed) begin
            advance_phase(now());
            vtune = anchor_v;
            vco_hz = anchor_f;
            mmd.count_done(div2.phase, 1e12 / div2.iclock_hz(vco_hz));
            div2.phase -= mmd.word;
            counted += mmd.word;
        end

    always @(mmd.loaded) begin
        if (mmd.word < 13 || mmd.word > 16) begin
            ratio_errors++;
            if (ratio_errors <= 5)
                $error("bq_pll_model: ratio %0d outside 13 to 16 at %.0f ps", mmd.word, $realtime);
        end
        schedule();
    end

    // Pump drive, preset and enable
    function automatic void update_drive();
        real t;
        if (!lpf.valid || !cp.valid)
            return;
        t = now();
        advance_phase(t);
        lpf.advance(t);
        vtune = lpf.x[2];
        cp.check_compliance(vtune, $realtime);
        lpf.start(cp.current(lpf.x[0]), cp.shunt_conductance(), cp.shunt_voltage());
        // The phase's advance has just taken the VCO curve at this vtune
        if (running && vtune == anchor_v)
            anchor_integral = 0.0;
        else
            set_anchor(vtune, 0.0);
        schedule();
    endfunction

    always @(up or dn or icp or preset or pt or en)
        update_drive();

    // The VCO takes the new code from now on
    always @(band) begin
        advance_phase(now());
        band_held = band;
        set_anchor(anchor_v, anchor_integral);
        schedule();
    end

    // Oscillator start after the bias
    always @(posedge en) begin
        #(start_ps);
        if (en && !running) begin
            running = 1'b1;
            counted = 0.0;
            phase_time = now();
            lpf.advance(phase_time);
            lpf.start(lpf.current, lpf.g_shunt, lpf.v_shunt);
            set_anchor(lpf.x[2], 0.0);
            div2.phase = 0.0;
            mmd.start($isunknown(ratio) ? 14 : ratio);
            schedule();
        end
    end

    always @(negedge en) begin
        advance_phase(now());
        running = 1'b0;
        token++;
    end

    // Divider edge to the logic, after the clock skew
    always @(mmd_out)
        div <= #(skew_ps) mmd_out;

    always @(pfd.cycles)
        pfd_error_ps = pfd.error_ps;

    // Monitor inputs
    function automatic void drive_monitor();
        dcm.drive(obuf_i.duty(), obuf_q.duty(), obuf_i2.duty(), obuf_q2.duty());
    endfunction

    always @(trim_i or trim_q or trim_i2 or trim_q2 or pair2_on or tap)
        drive_monitor();

    initial begin
        #0.001;
        drive_monitor();
    end

    // Bench controls
    task automatic set_temperature(real celsius);
        advance_phase(now());
        vco.temperature = celsius;
        set_anchor(anchor_v, anchor_integral);
        schedule();
    endtask

    task automatic set_kvco_scale(real scale);
        advance_phase(now());
        vco.kvco_scale = scale;
        set_anchor(anchor_v, anchor_integral);
        schedule();
    endtask

    task automatic set_frequency_offset_ppm(real ppm);
        advance_phase(now());
        vco.offset_ppm = ppm;
        set_anchor(anchor_v, anchor_integral);
        schedule();
    endtask

    task automatic set_div_skew_ps(real skew);
        if (skew < 0.0)
            $fatal(1, "bq_pll_model: the divider skew must not be negative");
        skew_ps = skew;
    endtask

    task automatic set_pump_scale(real scale);
        cp.scale = scale;
        update_drive();
    endtask

    task automatic set_start_delay_ps(real delay);
        start_ps = delay;
    endtask

    task automatic set_filter_state(real v_in, real v_mid, real v_out);
        advance_phase(now());
        lpf.set_state(now(), v_in, v_mid, v_out);
        set_anchor(v_out, 0.0);
        update_drive();
    endtask

    // Channel 0 i, 1 q, 2 i2, 3 q2
    task automatic set_duty_offset(int channel, real percent);
        case (channel)
            0: obuf_i.offset = percent;
            1: obuf_q.offset = percent;
            2: obuf_i2.offset = percent;
            3: obuf_q2.offset = percent;
            default: $fatal(1, "bq_pll_model: no output channel %0d", channel);
        endcase
        drive_monitor();
    endtask

endmodule
