`timescale 1ps / 1fs

// The filter's cached evaluation against its node formula, and the VCO's frequency and slope against its curve
module model_step_tb;

    logic [2:0] band = 3'd4;

    bq_lpf_model lpf ();
    bq_vco_model vco (.band(band));

    int failures = 0;

    task automatic compare(input string what, input real got, input real wanted, input real tolerance);
        bit ok;
        ok = got - wanted <= tolerance && wanted - got <= tolerance;
        $display("check %s %s %g against %g", what, ok ? "pass" : "FAIL", got, wanted);
        if (!ok)
            failures++;
    endtask

    // Integral of v(out) from 0 to tau by Simpson's rule on the node formula
    function automatic real simpson(real tau);
        real sum;
        int  steps = 2000;
        sum = lpf.node_at(2, 0.0) + lpf.node_at(2, tau);
        for (int i = 1; i < steps; i++)
            sum += (i % 2 ? 4.0 : 2.0) * lpf.node_at(2, tau * i / steps);
        return sum * tau / steps / 3.0;
    endfunction

    // One interval: the output at several times, the first of them the last interval's length, then the state's
    // advance to the end
    task automatic interval(input string what, input real amperes, input real conductance, input real volts);
        real taus [6] = '{8e-9, 0.0, 1e-12, 40e-12, 2e-9, 8e-9};
        real nodes [3];
        lpf.start(amperes, conductance, volts);
        foreach (taus[k]) begin
            lpf.evaluate_out(taus[k]);
            compare($sformatf("%s_out_%0d", what, k), lpf.v_out, lpf.node_at(2, taus[k]), 1e-9);
            compare($sformatf("%s_integral_%0d", what, k), lpf.integral, simpson(taus[k]), 1e-15);
        end
        for (int i = 0; i < 3; i++)
            nodes[i] = lpf.node_at(i, 8e-9);
        // The advance reuses the evaluation just made at the same time into the interval
        lpf.advance(lpf.t_start + 8e-9);
        for (int i = 0; i < 3; i++)
            compare($sformatf("%s_advance_node%0d", what, i), lpf.x[i], nodes[i], 1e-9);
    endtask

    // The slope by a central difference of the frequency
    function automatic real difference(real v);
        return (vco.frequency(v + 1e-4) - vco.frequency(v - 1e-4)) / 2e-4;
    endfunction

    initial begin
        real middle, edges [5], hot;
        #1;

        // Filter: each new drive must drop the last evaluation, at the same tau too
        lpf.set_state(0.0, 0.55, 0.6, 0.65);
        interval("pump_up", 40e-6, 0.0, 0.0);
        interval("pump_down", -40e-6, 0.0, 0.0);
        interval("preset", 0.0, 1.0 / 5e3, 0.45);
        interval("bleed", -2e-6, 0.0, 0.0);

        // VCO at the fit's temperature and unit gain scale: the curve itself
        middle = (vco.v_low + vco.v_high) / 2.0;
        edges = '{vco.v_low - 0.2, vco.v_low + 0.05, middle, vco.v_high - 0.05, vco.v_high + 0.2};
        foreach (edges[k]) begin
            compare($sformatf("vco_curve_%0d", k), vco.frequency(edges[k]), vco.curve(band, edges[k]), 1.0);
            compare($sformatf("vco_slope_%0d", k), vco.slope(edges[k]), difference(edges[k]), 1e3);
        end

        // The gain scale about mid-window, the drift and the offset
        vco.kvco_scale = 1.5;
        compare("vco_scaled", vco.frequency(vco.v_high) - vco.frequency(middle),
                1.5 * (vco.curve(band, vco.v_high) - vco.curve(band, middle)), 1.0);
        compare("vco_scaled_slope", vco.slope(middle), difference(middle), 1e3);
        vco.kvco_scale = 1.0;
        hot = vco.temp_fit + 100.0;
        vco.temperature = hot;
        compare("vco_drift", vco.frequency(middle) - vco.curve(band, middle),
                100.0 * ((vco.drift[2] * middle + vco.drift[1]) * middle + vco.drift[0]), 1.0);
        compare("vco_drift_slope", vco.slope(middle), difference(middle), 1e3);
        vco.temperature = vco.temp_fit;
        vco.offset_ppm = 1000.0;
        compare("vco_offset", vco.frequency(middle), vco.curve(band, middle) * 1.001, 1.0);

        $display("result model_step failures %0d", failures);
        $display("done");
        $finish;
    end

endmodule
