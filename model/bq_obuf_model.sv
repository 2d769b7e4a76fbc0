`timescale 1ps / 1fs

// Output buffer: duty against the 5-bit trim, from the fitted table, plus the channel's own offset. An output
// that is off stays low.
module bq_obuf_model (
    input logic       on,
    input logic [4:0] trim
);
    import bq_model_pkg::*;

    int  points;
    int  codes[8];
    real duties[8];

    // Bench control, in percent of duty: mismatch, drift
    real offset = 0.0;

    initial begin
        points = int'(get("obuf_points"));
        if (points < 2 || points > 8)
            $fatal(1, "bq_obuf_model: %0d trim points, 2 to 8 wanted", points);
        for (int i = 0; i < points; i++) begin
            codes[i] = int'(get("obuf_code", i));
            duties[i] = get("obuf_duty", i);
            if (i > 0 && codes[i] <= codes[i - 1])
                $fatal(1, "bq_obuf_model: trim codes must rise");
        end
    end

    // Percent of duty
    function automatic real duty();
        int i;
        real code;
        if (!on || $isunknown(trim))
            return 0.0;
        code = trim;
        i = 0;
        while (i < points - 2 && code > codes[i + 1])
            i++;
        return duties[i] + (duties[i + 1] - duties[i]) * (code - codes[i]) / (codes[i + 1] - codes[i]) + offset;
    endfunction

endmodule
