`timescale 1ps / 1fs

// CML divide-by-two: the I clock runs at half the VCO and Q a quarter of its period later. It holds the I
// clock's phase, in I periods since the MMD's last counted edge.
module bq_div2_model;

    real phase = 0.0;

    function automatic void advance(real vco_cycles);
        phase += vco_cycles / 2.0;
    endfunction

    function automatic real iclock_hz(real vco_hz);
        return vco_hz / 2.0;
    endfunction

endmodule
