// ============================================================================
// costif_cal_tb.sv  Self-checking testbench of the calibration logic
// ============================================================================

`timescale 1ns / 1ps

module costif_cal_tb;

    // ------------------------------------------------------------------------
    // Clock and timer constants
    // ------------------------------------------------------------------------
    localparam real PERIOD       = 1000.0 / 26.0;
    localparam real NOMINAL      = 78.0;     // periods at which the timer equals 40 units
    localparam real FIXED_UNITS  = 27.5;     // timer array, half a unit under the filter's

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] target = 8'd78;
    logic       timer_cross;
    logic [4:0] code;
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
        .timer_en    (timer_en),
        .discharge   (discharge),
        .precharge   (precharge),
        .integrate   (integrate),
        .done        (done)
    );

    // ------------------------------------------------------------------------
    // Behavioural timer
    // ------------------------------------------------------------------------
    // units:          the filter bank size, in units, that would give 2.00 MHz
    // late_periods:   when positive, the first trial crosses this late instead
    // gated:          the cross output is gated by integrate, as in the timer core
    // high_periods:   the comparator starts high for this long after integrate rises
    real    units;
    real    late_periods;
    logic   gated;
    real    high_periods;
    logic   discharge_pulse;
    logic   discharge_unknown;
    logic   discharge_rise;
    integer trial;

    logic   comparator = 1'b0;
    logic   injected   = 1'b0;
    logic   unknown    = 1'b0;

    function automatic real crossing_periods(input logic [4:0] trial_code);
        crossing_periods = NOMINAL * (FIXED_UNITS + trial_code) / units;
    endfunction

    always @(posedge integrate) begin : ramp
        real x;
        x = crossing_periods(code);
        if (late_periods > 0.0 && trial == 0)
            x = late_periods;
        trial = trial + 1;
        if (high_periods > 0.0) begin
            comparator = 1'b1;
            #(high_periods * PERIOD);
            comparator = 1'b0;
            #((x - high_periods) * PERIOD);
        end else begin
            comparator = 1'b0;
            #(x * PERIOD);
        end
        comparator = 1'b1;
    end

    // Comparator left high by its offset through precharge
    always @(posedge precharge)
        if (!gated && high_periods > 0.0)
            comparator = 1'b1;

    // Comparator reset when the next discharge shorts the arrays
    always @(posedge discharge) begin
        #(PERIOD);
        disable ramp;
        comparator = 1'b0;
    end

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

    assign timer_cross = unknown  ? 1'bx :
                         injected ? 1'b1 :
                         gated    ? comparator && integrate : comparator;

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------
    // A trial is kept when its synchronised edge lands in periods 25 to 126 of
    // its cycle and the count (whole periods before the crossing) is below the
    // target, exactly the rule that the timer and the filter are designed to.
    function automatic logic [4:0] reference_code(input real unit_count, input integer goal,
                                                  input real first_late);
        logic [4:0] trial_code;
        real        x;
        integer     edge_count;
        trial_code = 5'd16;
        for (int b = 4; b >= 0; b--) begin
            trial_code[b] = 1'b1;
            x = NOMINAL * (FIXED_UNITS + trial_code) / unit_count;
            if (b == 4 && first_late > 0.0)
                x = first_late;
            edge_count = $ceil(x);
            if (!(edge_count >= 8 && edge_count <= 109 && edge_count - 1 < goal))
                trial_code[b] = 1'b0;
        end
        reference_code = trial_code;
    endfunction

    // ------------------------------------------------------------------------
    // Unknown-output watch
    // ------------------------------------------------------------------------
    logic [9:0] ever_unknown = '0;
    logic       watching     = 1'b0;

    always @(posedge clk) if (watching) begin
        if ($isunknown(code))      ever_unknown[0] = 1'b1;
        if ($isunknown(timer_en))  ever_unknown[1] = 1'b1;
        if ($isunknown(discharge)) ever_unknown[2] = 1'b1;
        if ($isunknown(precharge)) ever_unknown[3] = 1'b1;
        if ($isunknown(integrate)) ever_unknown[4] = 1'b1;
        if ($isunknown(done))      ever_unknown[5] = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------
    integer failures = 0;
    integer cases    = 0;

    task automatic setup(input real unit_count, input integer goal);
        units             = unit_count;
        target            = goal[7:0];
        late_periods      = 0.0;
        gated             = 1'b1;
        high_periods      = 0.0;
        discharge_pulse   = 1'b0;
        discharge_unknown = 1'b0;
        discharge_rise    = 1'b0;
        trial             = 0;
    endtask

    task automatic calibrate(input string name, input logic [4:0] expected);
        real t_start;
        real cycles;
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
        if (done !== 1'b1 || code !== expected || timer_en !== 1'b0 || cycles > 5.05) begin
            failures = failures + 1;
            $display("MISS %-28s code %0d expected %0d done %b timer_en %b cycles %.2f",
                     name, code, expected, done, timer_en, cycles);
        end else
            $display("ok   %-28s code %0d cycles %.2f", name, code, cycles);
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

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Late rises at 125.9, 126.5 and 127.5 periods into the cycle
    real    late_cases[3]   = '{109.9, 110.5, 111.5};
    integer target_cases[5] = '{40, 78, 100, 110, 200};

    initial begin
        real u;
        int  n;
        string name;

        setup(40.0, 78);

        // Reset
        repeat (3) @(negedge clk);
        check("reset code 16, timer off",
              code === 5'd16 && timer_en === 1'b0 && done === 1'b0
              && discharge === 1'b0 && precharge === 1'b0 && integrate === 1'b0);
        rst_n = 1'b1;
        watching = 1'b1;
        repeat (3) @(negedge clk);

        // Nearest code over the bank range
        for (n = 0; n < 62; n++) begin
            u = 28.25 + 0.5 * n;
            setup(u, 78);
            $sformat(name, "sweep %.2f units", u);
            calibrate(name, $rtoi(u - 28.0 + 0.5));
        end

        // Late crossing in the first trial
        for (int i = 0; i < 3; i++) begin
            real late;
            late = late_cases[i];
            setup(31.3, 78);
            late_periods = late;
            gated = 1'b0;
            $sformat(name, "late cross at %.1f periods", late + 16.0);
            calibrate(name, reference_code(31.3, 78, late));
        end

        // Saturated trial, then a rise in discharge
        setup(29.0, 78);
        discharge_rise = 1'b1;
        calibrate("saturated then rise", 5'd1);

        // Pulse and unknown in discharge
        setup(40.0, 78);
        discharge_pulse = 1'b1;
        calibrate("pulse in discharge", 5'd12);
        setup(40.0, 78);
        discharge_unknown = 1'b1;
        calibrate("unknown in discharge", 5'd12);

        // Comparator high when integrate starts
        setup(40.0, 78);
        high_periods = 2.5;
        calibrate("cross high at integrate", 5'd12);
        setup(34.4, 78);
        high_periods = 6.0;
        gated = 1'b0;
        calibrate("cross high from precharge", 5'd6);

        // Targets
        for (int i = 0; i < 5; i++) begin
            integer goal;
            goal = target_cases[i];
            setup(40.0, goal);
            $sformat(name, "target %0d", goal);
            calibrate(name, reference_code(40.0, goal, 0.0));
        end

        // Restart in the middle of a search
        setup(48.2, 78);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (300) @(negedge clk);
        calibrate("restart mid-search", 5'd20);

        // Reset in the middle of a search
        setup(48.2, 78);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (300) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        check("reset mid-search",
              code === 5'd16 && timer_en === 1'b0 && done === 1'b0 && integrate === 1'b0);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        calibrate("after reset", 5'd20);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
