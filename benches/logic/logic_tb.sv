// Self-checking testbench of the controller with the behavioural analog
`timescale 1ns / 1ps

module logic_tb;

    localparam real VREF          = 0.2;
    localparam int  WAKE_CLOCKS   = 80;
    localparam int  TRACE_CLOCKS  = 8 * 4096 + 2;
    localparam int  HISTORY       = 1 << 20;
    localparam int  RECORDS       = 256;
    localparam int  CLOCK_LIMIT   = 2000000;

    localparam int SOURCE_INPUT     = 0;
    localparam int SOURCE_ZERO      = 1;
    localparam int SOURCE_REFERENCE = 2;
    localparam int SOURCE_OTHER     = -1;

    // Controller and analog model
    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        enable  = 1'b0;
    logic        start   = 1'b0;
    logic [3:0]  n       = 4'd6;
    logic        test    = 1'b0;
    logic        chop_en = 1'b1;
    logic        dem_en  = 1'b1;
    real         vin     = 0.0;
    real         offset  = 0.0;

    logic        comp;
    logic        pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop, dem;
    logic [11:0] code;
    logic        ready, busy, done, sdo;
    real         state;
    int          select_faults;

    controller dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .start    (start),
        .n        (n),
        .test     (test),
        .chop_en  (chop_en),
        .dem_en   (dem_en),
        .comp     (comp),
        .pd       (pd),
        .sel_in   (sel_in),
        .sel_refd (sel_refd),
        .sel_refx (sel_refx),
        .sel_zero (sel_zero),
        .int_reset(int_reset),
        .strobe   (strobe),
        .chop     (chop),
        .dem      (dem),
        .code     (code),
        .ready    (ready),
        .busy     (busy),
        .done     (done),
        .sdo      (sdo)
    );

    analog_model #(.STEP(0.75), .VREF(VREF)) analog (
        .clk          (clk),
        .pd           (pd),
        .sel_in       (sel_in),
        .sel_refd     (sel_refd),
        .sel_refx     (sel_refx),
        .sel_zero     (sel_zero),
        .int_reset    (int_reset),
        .strobe       (strobe),
        .chop         (chop),
        .vin          (vin),
        .offset       (offset),
        .comp         (comp),
        .state        (state),
        .select_faults(select_faults)
    );

    // 8 MHz
    always #62.5 clk = ~clk;

    // Checks
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("failed at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Monitor state
    bit         monitoring = 1'b0;
    int         cycle      = 0;
    logic [3:0]  history [0:HISTORY-1];
    logic [10:0] trace   [0:TRACE_CLOCKS-1];
    logic        decision_log [0:4*4096-1];

    int records = 0;
    int rec_start       [0:RECORDS-1];
    int rec_clear       [0:RECORDS-1];
    int rec_periods     [0:RECORDS-1];
    int rec_source      [0:RECORDS-1];
    int rec_errors      [0:RECORDS-1];
    int rec_up          [0:RECORDS-1];
    int rec_chop_first  [0:RECORDS-1];
    int rec_sdo_clocks  [0:RECORDS-1];
    int rec_code        [0:RECORDS-1];
    bit rec_negative    [0:RECORDS-1];
    bit rec_chop_steady [0:RECORDS-1];
    bit rec_done_after  [0:RECORDS-1];
    bit rec_pd_after    [0:RECORDS-1];

    // dem in each conversion
    logic rec_dem_first     [0:RECORDS-1];
    int   rec_dem_toggles   [0:RECORDS-1];
    int   rec_dem_moves     [0:RECORDS-1];
    int   rec_dem_residue   [0:RECORDS-1];
    int   rec_dem_chop_low  [0:RECORDS-1];
    int   rec_dem_chop_high [0:RECORDS-1];

    bit converting       = 1'b0;
    int length           = 0;
    int reset_run        = 0;
    int wake_start       = 0;
    int wake_clocks      = -1;
    int done_count       = 0;
    int stray_sdo        = 0;
    int stray_chop       = 0;
    int stray_strobe     = 0;
    int stray_dem        = 0;
    bit pd_before        = 1'b1;
    bit ready_before     = 1'b0;
    bit int_reset_before = 1'b0;

    // Trace fields
    localparam int T_DEM = 10, T_PD = 9, T_DONE = 8, T_BUSY = 7, T_IN = 6, T_ZERO = 5, T_REFD = 4,
                   T_REFX = 3, T_STROBE = 2, T_CHOP = 1, T_COMP = 0;

    function automatic logic [3:0] selects_of(input int source);
        case (source)
            SOURCE_INPUT:     return 4'b1000;
            SOURCE_ZERO:      return 4'b0100;
            SOURCE_REFERENCE: return 4'b0010;
            default:          return 4'b0000;
        endcase
    endfunction

    // Check one finished conversion against the period pattern and file it.
    // The signals seen now are those of the first clock after it.
    task finish_record;
        int          periods, source, errors, up, first_high, sdo_clocks, index, phase;
        int          dem_toggles, dem_moves, dem_residue, dem_chop_low, dem_chop_high;
        bit          steady, decision, period_chop;
        logic [3:0]  selects, wanted;
        logic [10:0] entry;

        periods = 0;
        if (length >= 10 && length <= TRACE_CLOCKS && (length - 2) % 8 == 0)
            periods = (length - 2) / 8;

        entry = trace[0];
        case ({entry[T_IN], entry[T_ZERO], entry[T_REFD], entry[T_REFX]})
            4'b1000: source = SOURCE_INPUT;
            4'b0100: source = SOURCE_ZERO;
            4'b0010: source = SOURCE_REFERENCE;
            default: source = SOURCE_OTHER;
        endcase

        errors     = (periods == 0) ? 1 : 0;
        up         = 0;
        first_high = periods;
        steady     = 1'b1;
        sdo_clocks = 0;
        period_chop = 1'b0;
        dem_toggles   = 0;
        dem_moves     = 0;
        dem_residue   = 0;
        dem_chop_low  = 0;
        dem_chop_high = 0;

        for (int p = 0; p < periods; p++) begin
            decision    = trace[8 * p + 3][T_COMP];
            period_chop = trace[8 * p][T_CHOP];
            decision_log[(records % 4) * 4096 + p] = decision;
            up += decision;
            if (period_chop && first_high == periods)
                first_high = p;
            if (period_chop != (p >= first_high))
                steady = 1'b0;
            for (phase = 0; phase < 8; phase++) begin
                entry   = trace[8 * p + phase];
                selects = {entry[T_IN], entry[T_ZERO], entry[T_REFD], entry[T_REFX]};
                if (phase < 4)
                    wanted = selects_of(source);
                else
                    wanted = decision ? 4'b0001 : 4'b0010;
                if (selects !== wanted || entry[T_STROBE] !== (phase == 3) || entry[T_CHOP] !== period_chop
                    || entry[T_BUSY] !== 1'b1 || entry[T_DONE] !== 1'b0 || entry[T_PD] !== 1'b0)
                    errors++;
            end

            // dem may move only from clock 7 to clock 0
            for (phase = 1; phase < 8; phase++)
                if (trace[8 * p + phase][T_DEM] !== trace[8 * p][T_DEM])
                    dem_moves++;
            if (p > 0 && trace[8 * p][T_DEM] !== trace[8 * p - 1][T_DEM])
                dem_toggles++;

            // Periods with dem high on either side of the chop
            if (trace[8 * p][T_DEM] === 1'b1 && p < first_high)
                dem_chop_low++;
            else if (trace[8 * p][T_DEM] === 1'b1)
                dem_chop_high++;
        end

        // Residue: zero input, strobe in the second clock, chop unchanged
        for (index = 8 * periods; index < 8 * periods + 2 && periods > 0; index++) begin
            entry = trace[index];
            if ({entry[T_IN], entry[T_ZERO], entry[T_REFD], entry[T_REFX]} !== 4'b0100
                || entry[T_STROBE] !== (index == 8 * periods + 1) || entry[T_CHOP] !== period_chop
                || entry[T_BUSY] !== 1'b1 || entry[T_DONE] !== 1'b0 || entry[T_PD] !== 1'b0)
                errors++;
            if (entry[T_DEM] !== 1'b0)
                dem_residue++;
        end

        for (index = 0; index < length && index < TRACE_CLOCKS; index++)
            if (history[rec_start[records] + index][0])
                sdo_clocks++;

        rec_periods[records]     = periods;
        rec_source[records]      = source;
        rec_errors[records]      = errors;
        rec_up[records]          = up;
        rec_negative[records]    = (periods > 0) ? !trace[8 * periods + 1][T_COMP] : 1'b0;
        rec_chop_first[records]  = first_high;
        rec_chop_steady[records] = steady;
        rec_sdo_clocks[records]  = sdo_clocks;
        rec_code[records]        = code;
        rec_done_after[records]  = done;
        rec_pd_after[records]    = pd;
        rec_dem_first[records]     = (periods > 0) ? trace[0][T_DEM] : 1'bx;
        rec_dem_toggles[records]   = dem_toggles;
        rec_dem_moves[records]     = dem_moves;
        rec_dem_residue[records]   = dem_residue;
        rec_dem_chop_low[records]  = dem_chop_low;
        rec_dem_chop_high[records] = dem_chop_high;
        records++;
    endtask

    // Sample at each rising edge what the controller held during the clock before
    always @(posedge clk) begin
        if (monitoring && records < RECORDS) begin
            if (cycle < HISTORY)
                history[cycle] = {pd, busy, done, sdo};
            if (done === 1'b1)
                done_count++;
            if (sdo !== 1'b0 && busy !== 1'b1)
                stray_sdo++;

            // Wake-up: clocks from pd falling to ready
            if (pd_before && !pd)
                wake_start = cycle;
            if (!ready_before && ready)
                wake_clocks = cycle - wake_start;

            // A conversion runs from int_reset falling with the analog on
            // until int_reset or pd rises again.
            if (converting && (int_reset || pd)) begin
                finish_record();
                converting = 1'b0;
            end else if (!converting && int_reset_before && !int_reset && !pd) begin
                rec_start[records] = cycle;
                rec_clear[records] = reset_run;
                reset_run = 0;
                converting = 1'b1;
                length = 0;
            end

            if (converting) begin
                if (length < TRACE_CLOCKS)
                    trace[length] = {dem, pd, done, busy, sel_in, sel_zero, sel_refd, sel_refx, strobe, chop, comp};
                length++;
            end else begin
                reset_run = (int_reset && sel_zero && !pd) ? reset_run + 1 : 0;
                if (chop !== 1'b0)
                    stray_chop++;
                if (strobe !== 1'b0)
                    stray_strobe++;
                if (dem !== 1'b0)
                    stray_dem++;
            end

            pd_before        = pd;
            ready_before     = ready;
            int_reset_before = int_reset;
            cycle++;
        end
    end

    // Helpers
    function automatic real lsb_of(input int resolution);
        return 2.0 * VREF / (1 << resolution);
    endfunction

    // Input in the middle of a code
    function automatic real mid_code(input int value, input int resolution);
        return (value + 0.5) * lsb_of(resolution) - VREF;
    endfunction

    function automatic int ideal_code(input real volts, input int resolution);
        int value;
        value = $rtoi($floor((volts + VREF) / lsb_of(resolution)));
        if (value < 0)
            value = 0;
        if (value > (1 << resolution) - 1)
            value = (1 << resolution) - 1;
        return value;
    endfunction

    function automatic int counted_code(input int up, input bit negative, input int periods);
        int value;
        value = (negative && up > 0) ? up - 1 : up;
        return (value > periods - 1) ? periods - 1 : value;
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // start high across one rising edge, with its n and test
    task automatic pulse_start(input int resolution, input bit test_mode);
        @(negedge clk);
        n     = resolution[3:0];
        test  = test_mode;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_records(input int count, input int limit, input string name);
        int waited;
        waited = 0;
        while (records < count && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        check(records >= count, $sformatf("%s: no end of conversion within %0d clocks", name, limit));
    endtask

    task automatic wait_done(input int count, input int limit, input string name);
        int waited;
        waited = 0;
        while (done_count < count && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        check(done_count >= count, $sformatf("%s: no done within %0d clocks", name, limit));
    endtask

    // Pattern, source, reset before it, chop and dem of one filed conversion
    task automatic check_conversion(input int index, input int resolution, input int source,
                                    input bit chopped, input bit demmed, input string name);
        int periods, chop_low, chop_high;
        periods   = 1 << resolution;
        chop_low  = rec_chop_first[index];
        chop_high = rec_periods[index] - chop_low;
        check(rec_periods[index] == periods,
              $sformatf("%s: %0d periods, expected %0d", name, rec_periods[index], periods));
        check(rec_source[index] == source,
              $sformatf("%s: input window source %0d, expected %0d", name, rec_source[index], source));
        check(rec_errors[index] == 0,
              $sformatf("%s: %0d clocks off the period pattern", name, rec_errors[index]));
        check(rec_clear[index] >= 8,
              $sformatf("%s: %0d clocks of int_reset and sel_zero before the first input window",
                        name, rec_clear[index]));
        if (chopped)
            check(rec_chop_steady[index] && rec_chop_first[index] == periods / 2,
                  $sformatf("%s: chop high from period %0d (steady %0d), expected from %0d",
                            name, rec_chop_first[index], rec_chop_steady[index], periods / 2));
        else
            check(rec_chop_first[index] == periods,
                  $sformatf("%s: chop high from period %0d, expected never", name, rec_chop_first[index]));

        check(rec_dem_moves[index] == 0,
              $sformatf("%s: dem moved %0d times away from a period boundary", name, rec_dem_moves[index]));
        check(rec_dem_first[index] === 1'b0, $sformatf("%s: dem %b in the first period", name, rec_dem_first[index]));
        check(rec_dem_residue[index] == 0,
              $sformatf("%s: dem high in %0d clocks of the residue", name, rec_dem_residue[index]));
        check(chop_low % 2 == 0 && chop_high % 2 == 0,
              $sformatf("%s: %0d periods with chop low and %0d with chop high, expected even numbers",
                        name, chop_low, chop_high));
        if (demmed) begin
            check(rec_dem_toggles[index] == periods - 1,
                  $sformatf("%s: dem toggled at %0d period boundaries, expected %0d",
                            name, rec_dem_toggles[index], periods - 1));
            check(2 * rec_dem_chop_low[index] == chop_low && 2 * rec_dem_chop_high[index] == chop_high,
                  $sformatf("%s: dem high in %0d of %0d periods with chop low and %0d of %0d with chop high",
                            name, rec_dem_chop_low[index], chop_low, rec_dem_chop_high[index], chop_high));
        end else
            check(rec_dem_toggles[index] == 0 && rec_dem_chop_low[index] + rec_dem_chop_high[index] == 0,
                  $sformatf("%s: dem toggled %0d times with dem_en low", name, rec_dem_toggles[index]));
        check(rec_code[index] == counted_code(rec_up[index], rec_negative[index], periods),
              $sformatf("%s: code %0d against %0d ups and residue negative %0d",
                        name, rec_code[index], rec_up[index], rec_negative[index]));
    endtask

    // One ordinary conversion; the code is checked against the ideal floor
    task automatic convert(input real volts, input int n_given, input int resolution,
                           input bit chopped, input int wait_limit, input string name);
        int index, dones, wanted;
        bit demmed;
        real shift;
        index = records;
        demmed = dem_en;
        dones = done_count;
        vin = volts;
        chop_en = chopped;
        pulse_start(n_given, 1'b0);
        wait_records(index + 1, wait_limit, name);
        if (records <= index)
            return;
        clocks(1);

        // Without the chop the model offset counts in both halves of every period
        shift = chopped ? 0.0 : 2.0 * offset;
        wanted = ideal_code(volts + shift, resolution);
        check_conversion(index, resolution, SOURCE_INPUT, chopped, demmed, name);
        check(rec_code[index] == wanted,
              $sformatf("%s: code %0d at %0.4f mV, expected %0d", name, rec_code[index], 1000.0 * volts, wanted));
        check(rec_done_after[index] && done_count == dones + 1,
              $sformatf("%s: %0d done pulses, done after the residue %0d",
                        name, done_count - dones, rec_done_after[index]));
        check(rec_sdo_clocks[index] == 0, $sformatf("%s: sdo high for %0d clocks", name, rec_sdo_clocks[index]));
    endtask

    // The whole test-mode run whose shorted conversion is record index: both
    // conversions, then sdo, busy, done and pd clock by clock against the stream
    // built from the decisions that the monitor saw.
    task automatic check_stream(input int index, input int resolution, input bit chopped, input bit demmed,
                                input bit powers_down, input string name,
                                output int up_shorted, output int up_reference);
        int periods, second, count_start, last, mismatch_sdo, mismatch_busy, mismatch_done, mismatch_pd;
        int first_bad, decoded [0:3];
        logic [51:0] word;
        logic [3:0]  entry;
        bit want_sdo, want_busy, want_done, want_pd;

        periods = 1 << resolution;
        check_conversion(index, resolution, SOURCE_ZERO, chopped, demmed, {name, ", shorted conversion"});
        check_conversion(index + 1, resolution, SOURCE_REFERENCE, 1'b0, demmed, {name, ", reference conversion"});
        check(rec_clear[index + 1] == 8,
              $sformatf("%s: %0d clocks of reset between the conversions, expected 8", name, rec_clear[index + 1]));
        check(rec_start[index + 1] - rec_start[index] == 8 * periods + 10,
              $sformatf("%s: reference conversion %0d clocks after the shorted one, expected %0d",
                        name, rec_start[index + 1] - rec_start[index], 8 * periods + 10));
        check(!rec_done_after[index] && !rec_done_after[index + 1],
              $sformatf("%s: done after a conversion of the test mode", name));

        up_shorted = 0;
        up_reference = 0;
        for (int p = 0; p < periods; p++) begin
            up_shorted   += decision_log[(index % 4) * 4096 + p];
            up_reference += decision_log[((index + 1) % 4) * 4096 + p];
        end
        word = {up_shorted[12:0], 13'(periods - up_shorted), up_reference[12:0], 13'(periods - up_reference)};

        // Clocks counted from the first shorted input window
        second      = 8 * periods + 10;
        count_start = second + 8 * periods + 8;
        last        = count_start + 52;
        mismatch_sdo  = 0;
        mismatch_busy = 0;
        mismatch_done = 0;
        mismatch_pd   = 0;
        first_bad     = -1;
        for (int c = 0; c <= last + 8; c++) begin
            if (c < 8)
                want_sdo = 1'b0;
            else if (c < 8 * periods + 8)
                want_sdo = decision_log[(index % 4) * 4096 + (c - 8) / 8];
            else if (c < second + 8)
                want_sdo = 1'b0;
            else if (c < count_start)
                want_sdo = decision_log[((index + 1) % 4) * 4096 + (c - second - 8) / 8];
            else if (c < last)
                want_sdo = word[51 - (c - count_start)];
            else
                want_sdo = 1'b0;
            want_busy = (c < last);
            want_done = (c == last);
            want_pd   = powers_down && c >= last;

            entry = history[rec_start[index] + c];
            if (entry[0] !== want_sdo) begin
                mismatch_sdo++;
                if (first_bad < 0)
                    first_bad = c;
            end
            if (entry[2] !== want_busy)
                mismatch_busy++;
            if (entry[1] !== want_done)
                mismatch_done++;
            if (entry[3] !== want_pd)
                mismatch_pd++;
        end
        check(mismatch_sdo == 0,
              $sformatf("%s: sdo wrong in %0d clocks, first at clock %0d of the run", name, mismatch_sdo, first_bad));
        check(mismatch_busy == 0, $sformatf("%s: busy wrong in %0d clocks", name, mismatch_busy));
        check(mismatch_done == 0, $sformatf("%s: done wrong in %0d clocks", name, mismatch_done));
        check(mismatch_pd == 0, $sformatf("%s: pd wrong in %0d clocks", name, mismatch_pd));

        // Counts read back from sdo against the controller's own codes
        for (int word_index = 0; word_index < 4; word_index++) begin
            decoded[word_index] = 0;
            for (int bit_index = 0; bit_index < 13; bit_index++)
                decoded[word_index] = 2 * decoded[word_index]
                    + history[rec_start[index] + count_start + 13 * word_index + bit_index][0];
        end
        check(decoded[0] + decoded[1] == periods && decoded[2] + decoded[3] == periods,
              $sformatf("%s: counts %0d %0d %0d %0d do not add up to %0d",
                        name, decoded[0], decoded[1], decoded[2], decoded[3], periods));
        check(counted_code(decoded[0], rec_negative[index], periods) == rec_code[index]
              && counted_code(decoded[2], rec_negative[index + 1], periods) == rec_code[index + 1],
              $sformatf("%s: streamed ups %0d and %0d against codes %0d and %0d",
                        name, decoded[0], decoded[2], rec_code[index], rec_code[index + 1]));
        check(code == rec_code[index + 1],
              $sformatf("%s: code %0d after the stream, %0d after the reference conversion",
                        name, code, rec_code[index + 1]));
    endtask

    // Test-mode expectations that depend on the sign of the model offset
    task automatic check_test_codes(input int index, input int resolution, input bit chopped,
                                    input int up_reference, input string name);
        int periods, downs, wanted;
        real expected_downs;
        periods = 1 << resolution;

        // Shorted: exactly on a code edge when chopped, 2 Vos off it otherwise
        if (chopped)
            check(rec_code[index] == periods / 2 || rec_code[index] == periods / 2 - 1,
                  $sformatf("%s: shorted code %0d, expected %0d or %0d",
                            name, rec_code[index], periods / 2 - 1, periods / 2));
        else begin
            wanted = ideal_code(2.0 * offset, resolution);
            check(rec_code[index] == wanted,
                  $sformatf("%s: shorted code %0d, expected %0d", name, rec_code[index], wanted));
        end

        // Reference: full scale plus twice the offset, unchopped
        downs = periods - up_reference;
        if (offset > 0.0) begin
            check(up_reference == periods && downs == 0,
                  $sformatf("%s: reference up %0d down %0d, expected %0d and 0", name, up_reference, downs, periods));
            check(rec_code[index + 1] == periods - 1,
                  $sformatf("%s: reference code %0d, expected %0d", name, rec_code[index + 1], periods - 1));
        end else begin
            expected_downs = periods * 2.0 * (-offset) / (2.0 * VREF);
            check(downs > 0 && downs >= expected_downs - 1.0 && downs <= expected_downs + 1.0,
                  $sformatf("%s: reference down %0d, expected %0.2f within 1", name, downs, expected_downs));
            wanted = ideal_code(VREF + 2.0 * offset, resolution);
            check(rec_code[index + 1] == wanted,
                  $sformatf("%s: reference code %0d, expected %0d", name, rec_code[index + 1], wanted));
        end
    endtask

    // Global limit on the run, counted in clocks
    initial begin
        repeat (CLOCK_LIMIT) @(posedge clk);
        check(1'b0, "the bench did not finish within its clock limit");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Cases
    initial begin : cases
        int index, dones, up_shorted, up_reference;
        int codes6 [0:6];
        int codes8 [0:5];
        int codes12 [0:3];
        codes6  = '{0, 9, 21, 31, 32, 44, 63};
        codes8  = '{3, 77, 127, 128, 200, 252};
        codes12 = '{17, 1234, 2900, 4090};

        // rst_n falls after time zero so that the edge is seen
        #20 rst_n = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        clocks(3);
        monitoring = 1'b1;
        clocks(20);
        check(pd && !ready && !busy && !done && !int_reset && sel_zero && !sdo && !chop && !dem,
              "after reset the analog must be off and the controller idle");

        // Start with the analog off and enable low: wake-up, conversion, power-down
        convert(mid_code(40, 6), 6, 6, 1'b1, 1000, "start while off");
        check(wake_clocks == WAKE_CLOCKS, $sformatf("wake-up of %0d clocks, expected %0d", wake_clocks, WAKE_CLOCKS));
        check(rec_pd_after[records - 1], "start while off: pd must rise after the conversion");
        check(rec_clear[records - 1] == WAKE_CLOCKS + 8,
              $sformatf("start while off: %0d clocks of reset before the first input window, expected %0d",
                        rec_clear[records - 1], WAKE_CLOCKS + 8));
        clocks(20);
        check(pd && !ready && !int_reset, "start while off: the analog must stay off after the conversion");

        // Start during wake-up, then n, test and dem_en changed before the wake-up ends
        enable = 1'b1;
        clocks(30);
        index = records;
        vin = mid_code(100, 8);
        pulse_start(8, 1'b0);
        n = 4'd3;
        test = 1'b1;
        dem_en = 1'b0;
        wait_records(index + 1, 2500, "start during wake-up");
        clocks(1);
        test = 1'b0;
        dem_en = 1'b1;
        check(wake_clocks == WAKE_CLOCKS, $sformatf("wake-up of %0d clocks, expected %0d", wake_clocks, WAKE_CLOCKS));
        check_conversion(index, 8, SOURCE_INPUT, 1'b1, 1'b1, "start during wake-up");
        check(rec_code[index] == 100, $sformatf("start during wake-up: code %0d, expected 100", rec_code[index]));
        check(rec_done_after[index] && !rec_pd_after[index], "start during wake-up: done, and the analog stays on");

        // Codes, enable held high, one conversion after the other
        foreach (codes6[i])
            convert(mid_code(codes6[i], 6), 6, 6, 1'b1, 1000, $sformatf("n = 6, code %0d", codes6[i]));
        foreach (codes8[i])
            convert(mid_code(codes8[i], 8), 8, 8, 1'b1, 2200, $sformatf("n = 8, code %0d", codes8[i]));
        foreach (codes12[i])
            convert(mid_code(codes12[i], 12), 12, 12, 1'b1, 33000, $sformatf("n = 12, code %0d", codes12[i]));

        // A model offset of 1/2 LSB moves an unchopped n = 6 code by one and a chopped one not at all
        offset = 0.5 * lsb_of(6);
        convert(mid_code(20, 6), 6, 6, 1'b1, 1000, "n = 6, chopped with 1/2 LSB of offset");
        convert(mid_code(20, 6), 6, 6, 1'b0, 1000, "n = 6, unchopped with 1/2 LSB of offset");
        convert(mid_code(50, 6), 6, 6, 1'b0, 1000, "n = 6, unchopped with 1/2 LSB of offset, upper half");
        offset = 0.0;

        // dem balanced in each chop half at the resolutions not run above
        for (int resolution = 7; resolution < 12; resolution++)
            if (resolution != 8)
                convert(mid_code((1 << resolution) / 3, resolution), resolution, resolution, 1'b1,
                        8 * (1 << resolution) + 1000, $sformatf("n = %0d, dem in each chop half", resolution));

        // dem_en low holds dem low, chopped or not
        dem_en = 1'b0;
        convert(mid_code(11, 6), 6, 6, 1'b1, 1000, "n = 6, dem_en low");
        convert(mid_code(90, 7), 7, 7, 1'b1, 1600, "n = 7, dem_en low");
        convert(mid_code(33, 6), 6, 6, 1'b0, 1000, "n = 6, dem_en and chop_en low");

        // dem_en is taken at start: rising during a conversion leaves it undemmed
        index = records;
        vin = mid_code(45, 6);
        chop_en = 1'b1;
        pulse_start(6, 1'b0);
        dem_en = 1'b1;
        wait_records(index + 1, 1000, "dem_en rising during a conversion");
        clocks(1);
        check_conversion(index, 6, SOURCE_INPUT, 1'b1, 1'b0, "dem_en rising during a conversion");

        // Resolution outside 6 to 12
        for (int given = 0; given < 6; given++)
            convert(mid_code(13 + given, 6), given, 6, 1'b1, 1000, $sformatf("n given as %0d", given));
        for (int given = 13; given < 16; given++)
            convert(mid_code(3000 + given, 12), given, 12, 1'b1, 33000, $sformatf("n given as %0d", given));

        // A start while busy is ignored, with its n and test
        index = records;
        dones = done_count;
        vin = mid_code(25, 6);
        pulse_start(6, 1'b0);
        clocks(120);
        dem_en = 1'b0;
        pulse_start(12, 1'b1);
        clocks(200);
        pulse_start(8, 1'b0);
        dem_en = 1'b1;
        wait_records(index + 1, 1000, "start while busy");
        clocks(300);
        check_conversion(index, 6, SOURCE_INPUT, 1'b1, 1'b1, "start while busy");
        check(rec_code[index] == 25, $sformatf("start while busy: code %0d, expected 25", rec_code[index]));
        check(records == index + 1 && done_count == dones + 1 && !busy,
              $sformatf("start while busy: %0d conversions and %0d done pulses, expected one", records - index,
                        done_count - dones));

        // Idle gap of 300 us with the analog on, then a conversion
        clocks(2400);
        check(!pd && int_reset && sel_zero && ready && !busy, "idle gap: integrator held in reset with the analog on");
        convert(mid_code(7, 6), 6, 6, 1'b1, 1000, "after an idle gap");
        check(rec_clear[records - 1] >= 2400,
              $sformatf("after an idle gap: reset for %0d clocks before the conversion", rec_clear[records - 1]));

        // Enable falls mid-conversion: the conversion finishes, then pd rises
        index = records;
        vin = mid_code(150, 8);
        chop_en = 1'b1;
        pulse_start(8, 1'b0);
        clocks(600);
        enable = 1'b0;
        wait_records(index + 1, 2200, "enable falling");
        clocks(1);
        check_conversion(index, 8, SOURCE_INPUT, 1'b1, 1'b1, "enable falling");
        check(rec_code[index] == 150, $sformatf("enable falling: code %0d, expected 150", rec_code[index]));
        check(rec_done_after[index] && rec_pd_after[index], "enable falling: pd must rise with done");
        clocks(20);
        check(pd && !ready && !int_reset, "enable falling: the analog must stay off");

        // Test mode at n = 6, started during wake-up, chopped, positive offset; a start
        // during the reference conversion is ignored
        offset = 0.010;
        chop_en = 1'b1;
        vin = 0.150;
        enable = 1'b1;
        clocks(10);
        index = records;
        dones = done_count;
        pulse_start(6, 1'b1);
        n = 4'd12;
        test = 1'b0;
        wait_records(index + 1, 1000, "test mode, n = 6, +10 mV");
        clocks(100);
        pulse_start(8, 1'b0);
        wait_done(dones + 1, 1000, "test mode, n = 6, +10 mV");
        clocks(300);
        check(records == index + 2 && done_count == dones + 1,
              $sformatf("test mode, n = 6, +10 mV: %0d conversions and %0d done pulses, expected 2 and 1",
                        records - index, done_count - dones));
        check(wake_clocks == WAKE_CLOCKS, $sformatf("wake-up of %0d clocks, expected %0d", wake_clocks, WAKE_CLOCKS));
        check_stream(index, 6, 1'b1, 1'b1, 1'b0, "test mode, n = 6, +10 mV", up_shorted, up_reference);
        check_test_codes(index, 6, 1'b1, up_reference, "test mode, n = 6, +10 mV");

        // Unchopped and undemmed, negative offset, enable held high
        offset = -0.010;
        chop_en = 1'b0;
        dem_en = 1'b0;
        index = records;
        dones = done_count;
        pulse_start(6, 1'b1);
        wait_done(dones + 1, 1300, "test mode, n = 6, -10 mV");
        clocks(20);
        dem_en = 1'b1;
        check_stream(index, 6, 1'b0, 1'b0, 1'b0, "test mode, n = 6, -10 mV", up_shorted, up_reference);
        check_test_codes(index, 6, 1'b0, up_reference, "test mode, n = 6, -10 mV");

        // n = 8, chopped, negative offset, enable falling in the reference conversion
        // and a start during the count bits ignored
        offset = -0.005;
        chop_en = 1'b1;
        index = records;
        dones = done_count;
        pulse_start(8, 1'b1);
        wait_records(index + 1, 2200, "test mode, n = 8, -5 mV");
        clocks(1000);
        enable = 1'b0;
        wait_records(index + 2, 2200, "test mode, n = 8, -5 mV");
        clocks(30);
        pulse_start(6, 1'b0);
        wait_done(dones + 1, 100, "test mode, n = 8, -5 mV");
        clocks(300);
        check(records == index + 2 && done_count == dones + 1 && pd,
              $sformatf("test mode, n = 8, -5 mV: %0d conversions and %0d done pulses, expected 2 and 1, then off",
                        records - index, done_count - dones));
        check_stream(index, 8, 1'b1, 1'b1, 1'b1, "test mode, n = 8, -5 mV", up_shorted, up_reference);
        check_test_codes(index, 8, 1'b1, up_reference, "test mode, n = 8, -5 mV");

        // n = 12 from power-down, positive offset: 4096 ups need the 13th bit
        offset = 0.002;
        chop_en = 1'b1;
        index = records;
        dones = done_count;
        pulse_start(12, 1'b1);
        wait_done(dones + 1, 70000, "test mode, n = 12, +2 mV");
        clocks(20);
        check_stream(index, 12, 1'b1, 1'b1, 1'b1, "test mode, n = 12, +2 mV", up_shorted, up_reference);
        check_test_codes(index, 12, 1'b1, up_reference, "test mode, n = 12, +2 mV");
        offset = 0.0;

        // Over the whole run
        check(select_faults == 0, $sformatf("%0d clocks without exactly one OTA input selected", select_faults));
        check(stray_sdo == 0, $sformatf("sdo high in %0d clocks with busy low", stray_sdo));
        check(stray_chop == 0, $sformatf("chop high in %0d clocks outside a conversion", stray_chop));
        check(stray_strobe == 0, $sformatf("strobe high in %0d clocks outside a conversion", stray_strobe));
        check(stray_dem == 0, $sformatf("dem high in %0d clocks outside a conversion", stray_dem));
        check(records < RECORDS && cycle < HISTORY, "the monitor ran out of room");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
