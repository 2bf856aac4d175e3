// ============================================================================
// costif_model.sv  Calibration of the real-number model, one draw a line
// ============================================================================

`timescale 1ns / 1ps

module costif_model;

    localparam real PERIOD    = 1000.0 / 26.0;
    localparam int  CYCLE     = 128;
    localparam int  FIELDS    = 60;

    // Bandwidth codes
    localparam logic [1:0] BW_2MHZ = 2'b00;
    localparam logic [1:0] BW_1MHZ = 2'b01;
    localparam logic [1:0] BW_4MHZ = 2'b10;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [7:0] target;
    logic       timer_cross;
    logic [4:0] code;
    logic [4:0] filter_code;
    logic       timer_en;
    logic       discharge;
    logic       precharge;
    logic       integrate;
    logic       done;

    always #(PERIOD / 2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Search, timer and filter
    // ------------------------------------------------------------------------
    costif_cal search (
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
        .integrate (integrate),
        .code      (code),
        .timer_cross (timer_cross)
    );

    costif_filter filter ();

    // ------------------------------------------------------------------------
    // Trial record
    // ------------------------------------------------------------------------
    int trial;

    always @(posedge integrate)
        $display("trial %0d code %0d crossing_periods %.3f", trial, code,
                 timer.crossing_ns(code) / PERIOD);

    always @(negedge integrate)
        trial = trial + 1;

    // ------------------------------------------------------------------------
    // Draws
    // ------------------------------------------------------------------------
    // Each line of the draw file holds, in this order: target, the plus and
    // minus resistors (ohm), the plus and minus fixed arrays (F), five plus and
    // five minus bits (F), the comparator's delay (ns), its offset (V), Vr (V),
    // the bank's fixed part and five bits (F), the filter's slope (s/F) and
    // the OTAs' shift (s) in the 2 MHz mode, the ten plus and ten minus bit
    // couplings (F), pair by pair in the order 01 02 03 04 12 13 14 23 24 34,
    // the bank's ten bit couplings (F) in the same order, and the slope and
    // shift in the 1 MHz mode, then in the 4 MHz mode.
    initial begin
        string  path;
        int     file;
        int     number;
        int     count;
        int     pair;
        real    field [FIELDS];

        if (!$value$plusargs("draws=%s", path)) begin
            $display("error: no +draws=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot read %s", path);
            $fatal(1);
        end

        number = 0;
        while ($fscanf(file, " %f", field[0]) == 1) begin
            count = 1;
            for (int i = 1; i < FIELDS; i++)
                count += $fscanf(file, " %f", field[i]) == 1;
            if (count != FIELDS) begin
                $display("error: draw %0d has %0d of %0d fields", number, count, FIELDS);
                $fatal(1);
            end

            target                   = $rtoi(field[0]);
            timer.resistor_plus_ohm  = field[1];
            timer.resistor_minus_ohm = field[2];
            timer.fixed_plus_f       = field[3];
            timer.fixed_minus_f      = field[4];
            for (int b = 0; b < 5; b++) begin
                timer.bit_plus_f[b]  = field[5 + b];
                timer.bit_minus_f[b] = field[10 + b];
            end
            timer.delay_ns           = field[15];
            timer.offset_v           = field[16];
            timer.reference_v        = field[17];
            filter.bank_fixed_f      = field[18];
            for (int b = 0; b < 5; b++)
                filter.bank_bit_f[b] = field[19 + b];
            pair = 0;
            for (int b = 0; b < 5; b++)
                for (int other = b + 1; other < 5; other++) begin
                    timer.coupling_plus_f[b][other]  = field[26 + pair];
                    timer.coupling_minus_f[b][other] = field[36 + pair];
                    filter.bank_coupling_f[b][other] = field[46 + pair];
                    pair++;
                end

            filter.slope_s_per_f[BW_2MHZ] = field[24];
            filter.shift_s[BW_2MHZ]       = field[25];
            filter.slope_s_per_f[BW_1MHZ] = field[56];
            filter.shift_s[BW_1MHZ]       = field[57];
            filter.slope_s_per_f[BW_4MHZ] = field[58];
            filter.shift_s[BW_4MHZ]       = field[59];

            calibrate(number);
            number++;
        end
        $fclose(file);
        $display("draws = %0d", number);
        $finish;
    end

    // ------------------------------------------------------------------------
    // One calibration from reset
    // ------------------------------------------------------------------------
    task automatic calibrate(input int number);
        trial = 0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        // The filter takes the held code, the timer the trial code
        $display("draw %0d reset_code %0d reset_f3db_hz %.1f", number, filter_code,
                 filter.cutoff_hz(filter_code, BW_2MHZ));
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        fork
            @(posedge done);
            repeat (7 * CYCLE) @(negedge clk);
        join_any
        disable fork;
        if (done !== 1'b1) begin
            $display("error: draw %0d did not finish", number);
            $fatal(1);
        end
        $display("draw %0d code %0d f3db_hz %.1f", number, filter_code,
                 filter.cutoff_hz(filter_code, BW_2MHZ));

        // The same held code in the other modes
        $display("draw %0d mode1_f3db_hz %.1f", number, filter.cutoff_hz(filter_code, BW_1MHZ));
        $display("draw %0d mode4_f3db_hz %.1f", number, filter.cutoff_hz(filter_code, BW_4MHZ));
    endtask

endmodule
