// ============================================================================
// costif_cal.sv  Cut-off calibration sequencer, counter and SAR
// ============================================================================

module costif_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] target,
    input  logic       timer_cross,
    output logic [4:0] code,          // trial code, to the timer's arrays
    output logic [4:0] filter_code,   // last finished search's code, to the filter
    output logic       timer_en,
    output logic       discharge,
    output logic       precharge,
    output logic       integrate,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Cycle plan, in clock periods
    // ------------------------------------------------------------------------
    localparam logic [6:0] PRECHARGE_FIRST = 7'd8;
    localparam logic [6:0] INTEGRATE_FIRST = 7'd16;
    localparam logic [6:0] INTEGRATE_LAST  = 7'd125;
    localparam logic [6:0] CYCLE_LAST      = 7'd127;
    localparam logic [4:0] RESET_CODE      = 5'd16;
    localparam logic [7:0] SLOW            = 8'hff;

    // The arming check waits eight periods into integrate. Earlier, the two-flop
    // synchroniser still shows the cross gated low by the idle phases, so a
    // comparator left high by its offset would arm the detector and count zero.
    localparam logic [6:0] ARM_PERIOD      = 7'd24;

    // Synchroniser latency (two periods) plus the integrate start
    localparam logic [7:0] COUNT_OFFSET    = 8'd18;

    logic       start_held;
    logic [1:0] cross_sync;
    logic       cross_last;
    logic       busy;
    logic [6:0] period;
    logic [2:0] trial_bit;
    logic       armed;
    logic       crossed;
    logic [7:0] count;

    // ------------------------------------------------------------------------
    // Next-period decode
    // ------------------------------------------------------------------------
    logic       start_edge;
    logic       cross_rise;
    logic       accepted;
    logic       keep;
    logic       last_trial;
    logic [6:0] period_next;
    logic       busy_next;
    logic       crossed_next;
    logic [4:0] code_decided;

    assign start_edge   = start && !start_held;
    assign cross_rise   = cross_sync[1] && !cross_last;
    assign accepted     = busy && armed && !crossed && cross_rise
                          && period > ARM_PERIOD && period <= INTEGRATE_LAST + 7'd1;
    assign keep         = crossed && count < target;
    assign last_trial   = trial_bit == 3'd0;

    always_comb begin
        code_decided = code;
        if (!keep)
            code_decided[trial_bit] = 1'b0;
        if (!last_trial)
            code_decided[trial_bit - 3'd1] = 1'b1;
    end

    always_comb begin
        if (start_edge) begin
            period_next  = 7'd0;
            busy_next    = 1'b1;
            crossed_next = 1'b0;
        end else begin
            period_next  = period + 7'd1;
            busy_next    = busy && !(period == CYCLE_LAST && last_trial);
            crossed_next = (crossed || accepted) && period != CYCLE_LAST;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer, detector and search
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_held  <= 1'b0;
            cross_sync  <= 2'b00;
            cross_last  <= 1'b0;
            busy        <= 1'b0;
            period      <= 7'd0;
            trial_bit   <= 3'd4;
            armed       <= 1'b0;
            crossed     <= 1'b0;
            count       <= SLOW;
            code        <= RESET_CODE;
            filter_code <= RESET_CODE;
            timer_en    <= 1'b0;
            discharge   <= 1'b0;
            precharge   <= 1'b0;
            integrate   <= 1'b0;
            done        <= 1'b0;
        end else begin
            start_held <= start;
            cross_sync <= {cross_sync[0], timer_cross};
            cross_last <= cross_sync[1];

            busy       <= busy_next;
            period     <= busy_next ? period_next : 7'd0;
            crossed    <= busy_next && crossed_next;
            timer_en   <= busy_next;
            discharge  <= busy_next && period_next < PRECHARGE_FIRST;
            precharge  <= busy_next && period_next >= PRECHARGE_FIRST && period_next < INTEGRATE_FIRST;
            integrate  <= busy_next && !crossed_next
                          && period_next >= INTEGRATE_FIRST && period_next <= INTEGRATE_LAST;

            // Arming
            if (start_edge || period == CYCLE_LAST)
                armed <= 1'b0;
            else if (busy && period == ARM_PERIOD)
                armed <= !cross_sync[1];

            // Count
            if (start_edge || period == CYCLE_LAST)
                count <= SLOW;
            else if (accepted)
                count <= {1'b0, period} - COUNT_OFFSET;

            // Search
            if (start_edge) begin
                code      <= RESET_CODE;
                trial_bit <= 3'd4;
                done      <= 1'b0;
            end else if (busy && period == CYCLE_LAST) begin
                code      <= code_decided;
                trial_bit <= last_trial ? 3'd4 : trial_bit - 3'd1;
                done      <= last_trial;
                // The filter takes only a finished search's result, so a new
                // start or a disturbed trial never moves its cut-off.
                if (last_trial)
                    filter_code <= code_decided;
            end
        end
    end

endmodule
