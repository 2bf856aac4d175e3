// ============================================================================
// costif_filter.sv  Real-number model of the filter's cut-off
// ============================================================================

`timescale 1ns / 1ps

module costif_filter;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // The bank's capacitance comes from its own block simulation, with the
    // coupling between two bits' unit wiring as in the timer's array. Each
    // bandwidth mode has its own slope and OTA shift, from that mode's
    // response at codes 0 and 31, indexed by the bw code (00 2 MHz, 01 1 MHz,
    // 10 4 MHz). The banks are not switched, so one code serves every mode.
    real bank_fixed_f;
    real bank_bit_f      [5];
    real bank_coupling_f [5][5];
    real slope_s_per_f   [3];
    real shift_s         [3];

    // ------------------------------------------------------------------------
    // Cut-off
    // ------------------------------------------------------------------------
    // 1 / f3db = k R C(code) + t_ota. The passive part scales with the bank,
    // and the OTAs' finite bandwidth adds a near-constant delay.
    function automatic real bank_f(input logic [4:0] trial);
        bank_f = bank_fixed_f;
        for (int b = 0; b < 5; b++)
            if (trial[b]) begin
                bank_f += bank_bit_f[b];
                for (int other = b + 1; other < 5; other++)
                    if (trial[other])
                        bank_f -= 2.0 * bank_coupling_f[b][other];
            end
    endfunction

    // bw 11 is 2 MHz, as in the filter's mode select
    function automatic real cutoff_hz(input logic [4:0] trial, input logic [1:0] bw);
        logic [1:0] mode;
        mode = (bw == 2'b11) ? 2'b00 : bw;
        cutoff_hz = 1.0 / (slope_s_per_f[mode] * bank_f(trial) + shift_s[mode]);
    endfunction

endmodule
