// ============================================================================
// costif_timer.sv  Real-number model of the calibration timer
// ============================================================================

`timescale 1ns / 1ps

module costif_timer (
    input  logic       integrate,
    input  logic [4:0] code,
    output logic       timer_cross
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // Set by the model's driver from the block simulations of one corner.
    // Each side has its resistor, from the tap to its virtual ground, and its
    // array: the fixed units with their wiring, each bit's units with theirs,
    // and the coupling between two bits' unit wiring. A bit's own value holds
    // its coupling to the others while they are out, and two bits switched in
    // together put their coupling on the virtual ground alone.
    real resistor_plus_ohm;
    real resistor_minus_ohm;
    real fixed_plus_f;
    real fixed_minus_f;
    real bit_plus_f       [5];
    real bit_minus_f      [5];
    real coupling_plus_f  [5][5];
    real coupling_minus_f [5][5];
    real delay_ns;
    real offset_v;
    real reference_v;

    // ------------------------------------------------------------------------
    // Crossing
    // ------------------------------------------------------------------------
    // C(code) = C0 + sum of b_i C_i - 2 sum over i < j of b_i b_j C_ij
    function automatic real plus_f(input logic [4:0] trial);
        plus_f = fixed_plus_f;
        for (int b = 0; b < 5; b++)
            if (trial[b]) begin
                plus_f += bit_plus_f[b];
                for (int other = b + 1; other < 5; other++)
                    if (trial[other])
                        plus_f -= 2.0 * coupling_plus_f[b][other];
            end
    endfunction

    function automatic real minus_f(input logic [4:0] trial);
        minus_f = fixed_minus_f;
        for (int b = 0; b < 5; b++)
            if (trial[b]) begin
                minus_f += bit_minus_f[b];
                for (int other = b + 1; other < 5; other++)
                    if (trial[other])
                        minus_f -= 2.0 * coupling_minus_f[b][other];
            end
    endfunction

    // The arrays hold -Vr at the start of integrate and each side ramps at
    // (Vr / 2) / (R C), so the difference reaches the comparator's offset
    // after the two sides' mean rate has covered Vr + Vos.
    function automatic real crossing_ns(input logic [4:0] trial);
        real tau_plus;
        real tau_minus;
        real rate;
        tau_plus    = resistor_plus_ohm  * plus_f(trial);
        tau_minus   = resistor_minus_ohm * minus_f(trial);
        rate        = 0.5 / tau_plus + 0.5 / tau_minus;
        crossing_ns = 1e9 * (1.0 + offset_v / reference_v) / rate + delay_ns;
    endfunction

    // ------------------------------------------------------------------------
    // Comparator behind the cross gate
    // ------------------------------------------------------------------------
    initial timer_cross = 1'b0;

    always @(posedge integrate) begin : ramp
        #(crossing_ns(code));
        timer_cross = 1'b1;
    end

    always @(negedge integrate) begin
        disable ramp;
        timer_cross = 1'b0;
    end

endmodule
