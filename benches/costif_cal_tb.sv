// ============================================================================
// costif_cal_tb.sv  Self-checking testbench of the calibration logic
// ============================================================================

// Femtosecond precision holds the 26 MHz half period to within a femtosecond,
// so the counted periods and the model's crossing times share one time base.
`timescale 1ns / 1fs

module costif_cal_tb;

    // ------------------------------------------------------------------------
    // Clock and cycle
    // ------------------------------------------------------------------------
    localparam real PERIOD      = 1000.0 / 26.0;
    localparam real NOMINAL     = 78.0;      // periods of the filter's ideal bank
    localparam int  COUNT_FIRST = 7;         // counts that the armed detector can take
    localparam int  COUNT_LAST  = 108;

    // ------------------------------------------------------------------------
    // Synthetic timer
    // ------------------------------------------------------------------------
    // No analog corner applies here, so the model gets stated parameters. The
    // timer arrays hold 27.5 fixed units per side and one unit per LSB, half a
    // unit under the filter's 28. The resistor (about 421.0 kohm) is set so that
    // 40 units, the filter's ideal bank at nominal R C, cross at 78 periods
    // (3.0 us) with the delay and the offset, so codes 12 and 13 cross at
    // 77.03 and 78.97 periods.
    // The two resistors differ by 0.8 % to keep the sides unequal.
    localparam real UNIT_F       = 177e-15;   // filter bank unit
    localparam real FIXED_UNITS  = 27.5;
    localparam real IDEAL_UNITS  = 40.0;
    localparam real DELAY_S      = 12e-9;     // comparator, timer ramp
    localparam real OFFSET_V     = 1.5e-3;
    localparam real REFERENCE_V  = 0.6;       // vdd / 3 at 1.8 V
    localparam real PLUS_RATIO   = 1.004;
    localparam real MINUS_RATIO  = 0.996;
    localparam real RATE_RATIO   = 0.5 / PLUS_RATIO + 0.5 / MINUS_RATIO;
    localparam real RESISTOR_OHM = (NOMINAL * PERIOD * 1e-9 - DELAY_S) * RATE_RATIO
                                   / ((1.0 + OFFSET_V / REFERENCE_V) * IDEAL_UNITS * UNIT_F);

    // A corner's R C factor is split as R by factor^0.6 and C by factor^0.4
    localparam real RESISTOR_SHARE = 0.6;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] target = 8'd78;
    logic       timer_cross;
    logic       model_cross;
    logic [4:0] code;
    logic [4:0] filter_code;
    logic       timer_en;
    logic       discharge;
    logic       precharge;
    logic       integrate;
    logic       done;

    always #(PERIOD / 2.0) clk = !clk;

    costif_cal dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .target      (target),
        .timer_cross (timer_cross),
        .code        (code),
        .filter_code (filter_code),
        .timer_en    (timer_en),
        .discharge   (discharge),
        .precharge   (precharge),
        .integrate   (integrate),
        .done        (done)
    );

    costif_timer timer (
        .integrate   (integrate),
        .code        (code),
        .timer_cross (model_cross)
    );

    task automatic set_timer(input real factor);
        real resistor;
        real unit;
        resistor = RESISTOR_OHM * factor ** RESISTOR_SHARE;
        unit     = UNIT_F * factor ** (1.0 - RESISTOR_SHARE);
        timer.resistor_plus_ohm  = resistor * PLUS_RATIO;
        timer.resistor_minus_ohm = resistor * MINUS_RATIO;
        timer.fixed_plus_f       = FIXED_UNITS * unit;
        timer.fixed_minus_f      = FIXED_UNITS * unit;
        for (int b = 0; b < 5; b++) begin
            timer.bit_plus_f[b]  = (2.0 ** b) * unit;
            timer.bit_minus_f[b] = (2.0 ** b) * unit;
        end
        timer.delay_ns    = DELAY_S * 1e9;
        timer.offset_v    = OFFSET_V;
        timer.reference_v = REFERENCE_V;
    endtask

    function automatic real crossing_periods(input logic [4:0] trial_code);
        crossing_periods = timer.crossing_ns(trial_code) / PERIOD;
    endfunction

    // ------------------------------------------------------------------------
    // Comparator disturbances
    // ------------------------------------------------------------------------
    // late_periods:        the first trial's cross rises this late, ungated
    // held_periods:        cross held high this long after integrate rises
    // held_from_precharge: cross held high from precharge, ungated
    // integrate_glitch:    a pulse before the detector arms and one after
    //                      integrate ends, both sampled
    // integrate_unknown:   an unknown at the same two places
    // bounce:              the comparator drops briefly after it rises
    real    late_periods;
    real    held_periods;
    logic   held_from_precharge;
    logic   discharge_pulse;
    logic   discharge_unknown;
    logic   discharge_rise;
    logic   integrate_glitch;
    logic   integrate_unknown;
    logic   bounce;
    integer trial;

    logic   late_owned = 1'b0;
    logic   late_level = 1'b0;
    logic   held       = 1'b0;
    logic   injected   = 1'b0;
    logic   unknown    = 1'b0;
    logic   dropped    = 1'b0;

    always @(negedge integrate)
        trial = trial + 1;

    // Late first crossing, in place of the model's
    always @(posedge integrate) if (late_periods > 0.0 && trial == 0) begin : late_ramp
        late_owned = 1'b1;
        late_level = 1'b0;
        #(late_periods * PERIOD);
        late_level = 1'b1;
    end

    // Comparator reset when the next discharge shorts the arrays
    always @(posedge discharge) if (late_owned) begin
        #(PERIOD);
        disable late_ramp;
        late_owned = 1'b0;
        late_level = 1'b0;
    end

    // Comparator high at the start of integrate
    always @(posedge integrate) if (held_periods > 0.0) begin
        held = 1'b1;
        #(held_periods * PERIOD);
        held = 1'b0;
    end

    always @(posedge precharge)
        if (held_from_precharge)
            held = 1'b1;

    // Disturbances in discharge
    always @(posedge discharge) begin
        if (discharge_pulse) begin
            #(3.0 * PERIOD);
            injected = 1'b1;
            #(0.4 * PERIOD);
            injected = 1'b0;
        end
        if (discharge_unknown) begin
            #(1.0 * PERIOD);
            unknown = 1'b1;
            #(1.0 * PERIOD);
            unknown = 1'b0;
        end
        if (discharge_rise && trial > 0) begin
            #(2.5 * PERIOD);
            injected = 1'b1;
            #(3.0 * PERIOD);
            injected = 1'b0;
        end
    end

    // Disturbances in integrate. The detector arms at period 24 and takes one
    // rise per trial, so a cross two and a half periods into integrate, or
    // after integrate has ended, must leave the trial's count alone.
    task automatic disturb(input real delay);
        if (integrate_glitch) begin
            #(delay * PERIOD);
            injected = 1'b1;
            #(1.0 * PERIOD);
            injected = 1'b0;
        end
        if (integrate_unknown) begin
            #(delay * PERIOD);
            unknown = 1'b1;
            #(1.0 * PERIOD);
            unknown = 1'b0;
        end
    endtask

    always @(posedge integrate)
        disturb(2.5);

    always @(negedge integrate)
        disturb(5.5);

    // A drop 1.2 periods after the rise: the first rise is sampled before it
    always @(posedge model_cross) if (bounce) begin
        #(1.2 * PERIOD);
        dropped = 1'b1;
        #(0.4 * PERIOD);
        dropped = 1'b0;
    end

    assign timer_cross = unknown    ? 1'bx :
                         injected   ? 1'b1 :
                         late_owned ? late_level : (model_cross && !dropped) || held;

    // ------------------------------------------------------------------------
    // Model's nearest code
    // ------------------------------------------------------------------------
    // A trial is kept when its count, the whole periods before the crossing,
    // is below target, so the search ends on the largest code that crosses
    // before period target of integrate (77.9 periods counts 77 and is kept at
    // target 78, 78.1 counts 78 and is dropped). Only codes under the limit
    // are open, which is 16 once a late first trial has cleared the MSB.
    function automatic logic [4:0] nearest_code(input integer goal, input integer limit);
        integer count;
        nearest_code = 5'd0;
        for (int c = 0; c < limit; c++) begin
            count = $floor(crossing_periods(c));
            if (count >= COUNT_FIRST && count <= COUNT_LAST && count < goal)
                nearest_code = c;
        end
    endfunction

    // Distance of the closest crossing from the edge that decides its trial
    function automatic real decision_margin(input integer goal);
        real edge_period;
        real x;
        edge_period = goal < COUNT_LAST + 1 ? goal : COUNT_LAST + 1;
        decision_margin = 1e9;
        for (int c = 0; c < 32; c++) begin
            x = crossing_periods(c);
            if ($abs(x - edge_period) < decision_margin)
                decision_margin = $abs(x - edge_period);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Unknown-output watch
    // ------------------------------------------------------------------------
    logic [6:0] ever_unknown = '0;
    logic       watching     = 1'b0;

    always @(posedge clk) if (watching) begin
        if ($isunknown(code))      ever_unknown[0] = 1'b1;
        if ($isunknown(timer_en))  ever_unknown[1] = 1'b1;
        if ($isunknown(discharge)) ever_unknown[2] = 1'b1;
        if ($isunknown(precharge)) ever_unknown[3] = 1'b1;
        if ($isunknown(integrate)) ever_unknown[4] = 1'b1;
        if ($isunknown(done))      ever_unknown[5] = 1'b1;
        if ($isunknown(filter_code)) ever_unknown[6] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Filter-code watch
    // ------------------------------------------------------------------------
    // The held code may move only in reset, or in the period in which done
    // rises, and then to the search's code. Sampled once a period, between
    // the logic's edges.
    integer     filter_moves = 0;
    logic [4:0] filter_last;
    logic       done_last;
    logic       reset_seen   = 1'b1;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(negedge clk) begin
        if (watching && filter_code !== filter_last && !reset_seen
            && !(done === 1'b1 && done_last === 1'b0 && filter_code === code)) begin
            filter_moves = filter_moves + 1;
            $display("     filter code %0d to %0d with done %b at %.1f ns",
                     filter_last, filter_code, done, $realtime);
        end
        filter_last = filter_code;
        done_last   = done;
        reset_seen  = !rst_n;
    end

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------
    integer failures = 0;
    integer cases    = 0;

    task automatic setup(input real factor, input integer goal);
        set_timer(factor);
        target              = goal[7:0];
        late_periods        = 0.0;
        held_periods        = 0.0;
        held_from_precharge = 1'b0;
        discharge_pulse     = 1'b0;
        discharge_unknown   = 1'b0;
        discharge_rise      = 1'b0;
        integrate_glitch    = 1'b0;
        integrate_unknown   = 1'b0;
        bounce              = 1'b0;
        trial               = 0;
    endtask

    // A crossing within a thousandth of a period of its deciding edge leaves
    // the expected code open, so such a case fails rather than guess.
    task automatic calibrate(input string name, input logic [4:0] expected);
        real t_start;
        real cycles;
        real margin;
        margin = decision_margin(target);
        trial = 0;
        @(negedge clk);
        start = 1'b1;
        t_start = $realtime;
        @(negedge clk);
        start = 1'b0;
        fork
            @(posedge done);
            #(7.0 * 128.0 * PERIOD);
        join_any
        disable fork;
        cycles = ($realtime - t_start) / (128.0 * PERIOD);
        cases = cases + 1;
        if (margin < 1e-3) begin
            failures = failures + 1;
            $display("MISS %-30s crossing %.4f period from its deciding edge", name, margin);
        end else if (done !== 1'b1 || code !== expected || filter_code !== code
                     || timer_en !== 1'b0 || cycles > 5.05) begin
            failures = failures + 1;
            $display("MISS %-30s code %0d expected %0d filter code %0d done %b timer_en %b cycles %.2f",
                     name, code, expected, filter_code, done, timer_en, cycles);
        end else
            $display("ok   %-30s code %2d cycles %.2f crossing %7.3f margin %.3f",
                     name, code, cycles, crossing_periods(code), margin);
        repeat (4) @(negedge clk);
    endtask

    task automatic check(input string name, input logic condition);
        cases = cases + 1;
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("MISS %s", name);
        end else
            $display("ok   %s", name);
    endtask

    task automatic start_search;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // A search from a held filter code, which must differ from the expected
    // one for the hold to show. The held code stays through the whole search,
    // a new start at restart_at periods included, and takes the search's
    // code in the period in which done rises. The time-out counts from the
    // last start.
    task automatic held_search(input string name, input logic [4:0] expected,
                               input integer restart_at);
        logic [4:0] held_code;
        integer     moved;
        integer     periods;
        integer     since_start;
        held_code   = filter_code;
        moved       = 0;
        periods     = 0;
        since_start = 0;
        trial       = 0;
        start_search();
        while (done !== 1'b1 && since_start < 7 * 128) begin
            if (filter_code !== held_code)
                moved = moved + 1;
            if (periods == restart_at) begin
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                trial       = 0;
                since_start = 0;
            end else begin
                @(negedge clk);
                since_start = since_start + 1;
            end
            periods = periods + 1;
        end
        cases = cases + 1;
        if (held_code === expected || moved != 0 || done !== 1'b1
            || code !== expected || filter_code !== code) begin
            failures = failures + 1;
            $display("MISS %-30s held %0d moved in %0d periods, code %0d filter code %0d expected %0d done %b",
                     name, held_code, moved, code, filter_code, expected, done);
        end else
            $display("ok   %-30s held %2d for %0d periods, then %2d at done",
                     name, held_code, periods, filter_code);
        repeat (4) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Late rises at 125.9, 126.5 and 127.5 periods into the cycle
    localparam int SWEEP_POINTS = 62;
    real    late_cases[3]        = '{109.9, 110.5, 111.5};
    integer target_cases[5]      = '{40, 78, 100, 110, 200};
    integer range_targets[5]     = '{60, 70, 78, 90, 100};
    real    range_factors[3]     = '{0.75, 1.00, 1.30};

    initial begin
        real   factor;
        string name;

        setup(1.0, 78);

        // Reset
        repeat (3) @(negedge clk);
        check("reset code 16, timer off",
              code === 5'd16 && timer_en === 1'b0 && done === 1'b0
              && discharge === 1'b0 && precharge === 1'b0 && integrate === 1'b0);
        check("reset filter code 16", filter_code === 5'd16);
        rst_n = 1'b1;
        watching = 1'b1;
        repeat (3) @(negedge clk);

        // R C sweep at the nominal target
        for (int n = 0; n < SWEEP_POINTS; n++) begin
            factor = 0.70 + 0.70 * n / (SWEEP_POINTS - 1);
            setup(factor, 78);
            $sformat(name, "rc %.4f target 78", factor);
            calibrate(name, nearest_code(78, 32));
        end

        // Targets over the stated range
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 5; j++) begin
                setup(range_factors[i], range_targets[j]);
                $sformat(name, "rc %.2f target %0d", range_factors[i], range_targets[j]);
                calibrate(name, nearest_code(range_targets[j], 32));
            end

        // Late crossing in the first trial
        for (int i = 0; i < 3; i++) begin
            setup(1.28, 78);
            late_periods = late_cases[i];
            $sformat(name, "late cross at %.1f periods", late_cases[i] + 16.0);
            calibrate(name, nearest_code(78, 16));
        end

        // Saturated trial, then a rise in discharge
        setup(1.38, 78);
        discharge_rise = 1'b1;
        check("first trial saturates at rc 1.38", crossing_periods(5'd16) > COUNT_LAST + 2);
        calibrate("saturated then rise", nearest_code(78, 32));

        // Pulse and unknown in discharge
        setup(1.0, 78);
        discharge_pulse = 1'b1;
        calibrate("pulse in discharge", nearest_code(78, 32));
        setup(1.0, 78);
        discharge_unknown = 1'b1;
        calibrate("unknown in discharge", nearest_code(78, 32));

        // Comparator high when integrate starts
        setup(1.0, 78);
        held_periods = 2.5;
        calibrate("cross high at integrate", nearest_code(78, 32));
        setup(1.16, 78);
        held_periods = 6.0;
        held_from_precharge = 1'b1;
        calibrate("cross high from precharge", nearest_code(78, 32));

        // Targets past the stated range
        for (int i = 0; i < 5; i++) begin
            setup(1.0, target_cases[i]);
            $sformat(name, "target %0d", target_cases[i]);
            calibrate(name, nearest_code(target_cases[i], 32));
        end

        // Restart in the middle of a search
        setup(0.83, 78);
        start_search();
        repeat (300) @(negedge clk);
        calibrate("restart mid-search", nearest_code(78, 32));

        // Reset in the middle of a search
        setup(0.83, 78);
        start_search();
        repeat (300) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        check("reset mid-search",
              code === 5'd16 && timer_en === 1'b0 && done === 1'b0 && integrate === 1'b0);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        calibrate("after reset", nearest_code(78, 32));

        // Held filter code. The searches alternate between rc 1.00 and 0.83,
        // whose codes differ, so that a code loaded early shows.
        setup(1.0, 78);
        held_search("filter code held to done", nearest_code(78, 32), -1);

        setup(0.83, 78);
        held_search("start in a search", nearest_code(78, 32), 300);

        // Reset in a search: the held code goes to the reset code, and stays
        // there until a search is done
        begin
            logic [4:0] held_code;
            integer     moved;
            held_code = filter_code;
            moved     = 0;
            setup(1.0, 78);
            start_search();
            repeat (300) begin
                @(negedge clk);
                if (filter_code !== held_code)
                    moved = moved + 1;
            end
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            check("filter code held until reset", moved == 0 && held_code !== 5'd16);
            check("reset in a search, filter code 16", filter_code === 5'd16);
            rst_n = 1'b1;
            repeat (2 * 128) begin
                @(negedge clk);
                if (filter_code !== 5'd16)
                    moved = moved + 1;
            end
            check("filter code 16 after reset, no start", moved == 0);
            held_search("search after reset", nearest_code(78, 32), -1);
        end

        setup(0.83, 78);
        discharge_unknown = 1'b1;
        integrate_unknown = 1'b1;
        held_search("unknown cross in a search", nearest_code(78, 32), -1);

        setup(1.0, 78);
        discharge_pulse  = 1'b1;
        integrate_glitch = 1'b1;
        bounce           = 1'b1;
        held_search("glitching cross in a search", nearest_code(78, 32), -1);

        check("filter code moved only at done or in reset", filter_moves == 0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
