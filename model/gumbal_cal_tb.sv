// ---------------------------------------------------------------------------
// gumbal_cal_tb.sv    Self-checking testbench of the balance calibration
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gumbal_cal_tb;

    localparam real CLOCK_NS       = 20.0;
    localparam int  WAIT_CODE      = 44;
    localparam int  WAIT_SELECT    = 14;
    localparam int  STARTUP        = WAIT_SELECT;
    localparam real SLOPE_MV_DB    = 20.0;
    localparam real OFFSET_MV      = 4.0;
    localparam real TONE_DBM       = -25.0;
    localparam int  BITS           = 4;
    localparam int  BIT_CYCLES     = WAIT_CODE + WAIT_SELECT + 7;
    localparam int  START_CYCLES   = 8;
    localparam int  LIMIT_CYCLES   = 2 * (STARTUP + BITS * BIT_CYCLES);
    localparam int  MAX_CASES      = 200;
    localparam real EPSILON_NS     = 0.001;

    // The residual bound takes the offset at the nominal slope, which the
    // square law gives only at the nominal amplitude.
    localparam real MARGIN_DB      = 0.005;

    // The search splits the table at its rows, the off-chip search compares
    // decibels at the held codes, and where neighbouring steps differ they
    // can pick neighbours whose residuals differ by less than this.
    localparam real TIE_DB         = 0.01;

    // A trial whose sample difference, offset included, lies within this of
    // zero is a tie, which the model's own settling may decide either way.
    localparam real TIE_MV         = 0.1;

    // -----------------------------------------------------------------------
    // Logic and front end
    // -----------------------------------------------------------------------
    logic       clk, rst_n, cal, manual, en, tone;
    logic [3:0] trim;
    logic       dec;
    logic [3:0] code;
    logic       half, det_en, zero, selp, seln, sampp, sampn, strobe, done, fail;
    real        tone_dbm, offset_mv;

    gumbal_cal #(.WAIT_CODE(WAIT_CODE), .WAIT_SELECT(WAIT_SELECT), .STARTUP(STARTUP)) dut (
        .CLK(clk), .RST_N(rst_n), .CAL(cal), .MANUAL(manual), .EN(en), .TRIM(trim),
        .DEC(dec), .CODE(code), .HALF(half), .DET_EN(det_en), .ZERO(zero), .SELP(selp), .SELN(seln),
        .SAMPP(sampp), .SAMPN(sampn), .STROBE(strobe), .DONE(done), .FAIL(fail)
    );

    gumbal_cal_front #(.SLOPE_MV_DB(SLOPE_MV_DB)) front (
        .CODE(code), .HALF(half), .DET_EN(det_en), .SELP(selp), .SELN(seln),
        .SAMPP(sampp), .SAMPN(sampn), .STROBE(strobe), .TONE(tone),
        .TONE_DBM(tone_dbm), .OFFSET_MV(offset_mv), .DEC(dec)
    );

    bit clock_on;

    initial begin
        clk = 1'b0;
        forever begin
            #(CLOCK_NS / 2.0);
            if (clock_on)
                clk = ~clk;
        end
    end

    // -----------------------------------------------------------------------
    // Failure count
    // -----------------------------------------------------------------------
    int    failures, cases;
    string case_name;

    task automatic failure(input string message);
        failures++;
        $display("failure: %s: %s at %.1f ns", case_name, message, $realtime);
    endtask

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------
    logic [3:0] trial_code;
    bit         in_trial;
    logic       last_selp, last_seln, last_sampp, last_sampn, last_strobe;
    int         strobes, det_rises, tracked_p, tracked_n, tracked_p_last, tracked_n_last;

    // A zero-time overlap of the selectors counts too.
    always @(selp, seln)
        if (selp === 1'b1 && seln === 1'b1)
            failure("SELP and SELN both high");

    always @(posedge det_en)
        det_rises++;

    // The zero phase must run for the whole start-up wait of each
    // calibration, ahead of its first trial.
    int zero_clocks, det_rises_at_zero;
    always @(posedge clk) begin
        zero_clocks = (zero === 1'b1) ? zero_clocks + 1 : 0;
        if (zero_clocks == STARTUP)
            det_rises_at_zero = det_rises;
    end

    // Registered outputs are checked between clock edges. The reduction XOR
    // finds X and Z, because $isunknown of a concatenation is always true in
    // Icarus 13.
    always @(negedge clk) if (rst_n === 1'b1) begin
        if ((^{code, half, det_en, zero, selp, seln, sampp, sampn, strobe, done, fail}) === 1'bx)
            failure("an output is X or Z");
        if (det_en === 1'b1 && (done !== 1'b0 || fail !== 1'b0))
            failure("DONE or FAIL high during a calibration");
        if (half === 1'b0 && (det_en !== 1'b1 || manual !== 1'b0))
            failure("HALF low outside a calibration");
        if ((selp === 1'b1 || seln === 1'b1) && manual === 1'b0 && det_en === 1'b1 && half !== 1'b0)
            failure("HALF high during a trial");
        if (manual === 1'b1 && (code !== trim || half !== 1'b1))
            failure("CODE or HALF does not follow MANUAL");
        if (det_en !== 1'b1 && (sampp !== 1'b0 || sampn !== 1'b0 || strobe !== 1'b0))
            failure("sampling or strobe with DET_EN low");
        if (zero === 1'b1 && (det_en !== 1'b1 || selp !== 1'b0 || seln !== 1'b0))
            failure("ZERO high with DET_EN low or a selector on");
        if (selp === 1'b1 && last_selp === 1'b0 && det_rises_at_zero != det_rises)
            failure("first SELP with no zero phase since DET_EN rose");

        // selector and sampling order, clock by clock
        if (sampp === 1'b1 && selp !== 1'b1)
            failure("SAMPP high with SELP low");
        if (sampn === 1'b1 && last_sampn !== 1'b1 && !(sampp === 1'b1 && last_sampp !== 1'b1))
            failure("SAMPN rose without SAMPP");
        if (sampn === 1'b1 && seln !== 1'b1 && selp !== 1'b1 && last_selp !== 1'b1)
            failure("SAMPN high with no selector on");
        if (last_selp === 1'b1 && selp === 1'b0 && last_sampp !== 1'b0)
            failure("SELP fell less than a clock after SAMPP");
        if (last_seln === 1'b1 && seln === 1'b0 && last_sampn !== 1'b0)
            failure("SELN fell less than a clock after SAMPN");
        if (seln === 1'b1 && last_seln === 1'b0 && last_selp !== 1'b0)
            failure("SELN rose less than a clock after SELP fell");
        if (selp === 1'b1 && last_selp === 1'b0 && last_seln !== 1'b0)
            failure("SELP rose less than a clock after SELN fell");
        if (strobe === 1'b1 && last_strobe === 1'b0) begin
            strobes++;
            if (last_sampp !== 1'b0 || last_sampn !== 1'b0 || sampp !== 1'b0 || sampn !== 1'b0)
                failure("STROBE rose with a sample not held");
        end

        // tracking time of each sample
        tracked_p = (sampp === 1'b1) ? tracked_p + 1 : 0;
        tracked_n = (sampn === 1'b1 && seln === 1'b1) ? tracked_n + 1 : (sampn === 1'b1 ? tracked_n : 0);
        if (det_en === 1'b1 && last_sampp === 1'b1 && sampp === 1'b0 && tracked_p_last < WAIT_CODE)
            failure($sformatf("SAMPP tracked for %0d clocks", tracked_p_last));
        if (det_en === 1'b1 && last_sampn === 1'b1 && sampn === 1'b0 && tracked_n_last < WAIT_SELECT)
            failure($sformatf("SAMPN tracked for %0d clocks", tracked_n_last));
        tracked_p_last = tracked_p;
        tracked_n_last = tracked_n;

        last_selp   = selp;
        last_seln   = seln;
        last_sampp  = sampp;
        last_sampn  = sampn;
        last_strobe = strobe;

        // trial code from SELP to the strobe
        if (det_en !== 1'b1 || manual !== 1'b0) begin
            in_trial = 1'b0;
        end else begin
            if (selp === 1'b1 && !in_trial) begin
                trial_code = code;
                in_trial   = 1'b1;
            end
            if (in_trial && code !== trial_code)
                failure("the trial code moved between the two samples");
            if (strobe === 1'b1)
                in_trial = 1'b0;
        end
    end else begin
        last_selp      = 1'b0;
        last_seln      = 1'b0;
        last_sampp     = 1'b0;
        last_sampn     = 1'b0;
        last_strobe    = 1'b0;
        tracked_p      = 0;
        tracked_n      = 0;
        tracked_p_last = 0;
        tracked_n_last = 0;
        in_trial       = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Pins change a third of a clock after an edge, asynchronously to it.
    task automatic settle_pins;
        @(posedge clk);
        #(CLOCK_NS / 3.0);
    endtask

    task automatic reset;
        settle_pins();
        rst_n = 1'b0;
        cycles(3);
        #(CLOCK_NS / 3.0);
        rst_n = 1'b1;
        cycles(3);
    endtask

    task automatic pulse_cal;
        settle_pins();
        cal = 1'b1;
        cycles(3);
        #(CLOCK_NS / 3.0);
        cal = 1'b0;
    endtask

    // Starts a calibration and waits for DET_EN to fall, counting the clocks
    // that it stays high. A calibration that does not start or end in time
    // gives a negative count.
    task automatic calibrate(output int length);
        int waited;
        strobes = 0;
        pulse_cal();
        waited = 0;
        while (det_en !== 1'b1 && waited < START_CYCLES) begin
            @(posedge clk);
            waited++;
        end
        if (det_en !== 1'b1) begin
            length = -1;
            return;
        end
        length = 0;
        while (det_en === 1'b1 && length < LIMIT_CYCLES) begin
            @(posedge clk);
            length++;
        end
        if (det_en === 1'b1)
            length = -2;
        cycles(2);
    endtask

    // -----------------------------------------------------------------------
    // Expected results
    // -----------------------------------------------------------------------
    function automatic real row_imbalance(input int row);
        return front.imbalance_db(row, 1'b0);
    endfunction

    function automatic real step_db(input int held);
        return held < 15 ? row_imbalance(held) - row_imbalance(held + 1)
                         : row_imbalance(14) - row_imbalance(15);
    endfunction

    // The search keeps a bit while the trial row reads OUTP larger, offset
    // included, so it ends on the last such row, which is the held code
    // nearest the apparent balance.
    function automatic int nearest_code(input real offset);
        int held;
        held = 0;
        for (int row = 1; row < 16; row++)
            if (front.trial_difference_mv(row) + offset > 0.0)
                held = row;
        return held;
    endfunction

    // Sample difference per dB between the trial rows about a held code,
    // which turns the offset into decibels there
    function automatic real local_slope(input int held);
        int low;
        low = held < 15 ? held : 14;
        return (front.trial_difference_mv(low) - front.trial_difference_mv(low + 1))
               / (row_imbalance(low) - row_imbalance(low + 1));
    endfunction

    function automatic bit range_end(input int held);
        return held == 0 || held == 15;
    endfunction

    // Compares the held state with what a calibration from the previous
    // state must leave.
    task automatic check_result(input int length, input int expected, input logic [3:0] previous,
                                input logic previous_done, input real offset, input bit tie_allowed);
        real residual, allowed, best;

        if (length < 0) begin
            failure(length == -1 ? "no calibration started" : "the calibration did not end");
            reset();
            return;
        end
        if (strobes != BITS)
            failure($sformatf("%0d strobes, not %0d", strobes, BITS));
        if (half !== 1'b1)
            failure("HALF low with a code held");

        if (range_end(expected)) begin
            if (code !== previous || fail !== 1'b1 || done !== previous_done)
                failure($sformatf("CODE %0d FAIL %b DONE %b, not the kept %0d with FAIL 1 DONE %b",
                                  code, fail, done, previous, previous_done));
            $display("case %s offset %+.1f mV code %0d fail %b done %b expect range end",
                     case_name, offset, code, fail, done);
            return;
        end

        residual = front.imbalance_db(code, 1'b1);
        $display("case %s offset %+.1f mV code %0d fail %b done %b expect %0d residual %+.4f dB",
                 case_name, offset, code, fail, done, expected, residual);
        if (fail !== 1'b0 || done !== 1'b1)
            failure($sformatf("FAIL %b DONE %b after a calibration that should pass", fail, done));
        if (code !== expected && !$isunknown(code)
                && code >= nearest_code(offset - TIE_MV) && code <= nearest_code(offset + TIE_MV)) begin
            $display("note: %s holds code %0d on a tie with %0d", case_name, code, expected);
        end else if (code !== expected) begin
            best = front.imbalance_db(expected, 1'b1);
            if (!(tie_allowed && !$isunknown(code)
                  && (residual < 0.0 ? -residual : residual) <= (best < 0.0 ? -best : best) + TIE_DB))
                failure($sformatf("held code %0d, expected %0d", code, expected));
            else
                $display("note: %s holds code %0d at %+.4f dB where the off-chip search picks %0d at %+.4f dB",
                         case_name, code, residual, expected, best);
        end
        if (!$isunknown(code)) begin
            allowed = 0.5 * step_db(code) + (offset < 0.0 ? -offset : offset) / local_slope(code) + MARGIN_DB;
            if ((residual < 0.0 ? -residual : residual) > allowed)
                failure($sformatf("residual %.4f dB over %.4f dB", residual, allowed));
        end
    endtask

    // One calibration from the state in force, judged against the table
    task automatic run_table_case(input real offset, input int expected, input bit tie_allowed);
        logic [3:0] previous;
        logic       previous_done;
        int         length;
        offset_mv     = offset;
        previous      = code;
        previous_done = done;
        cases++;
        calibrate(length);
        check_result(length, expected, previous, previous_done, offset, tie_allowed);
    endtask

    // -----------------------------------------------------------------------
    // Case list
    // -----------------------------------------------------------------------
    string folder;
    int    case_count;
    string kind_of   [0:MAX_CASES-1];
    string name_of   [0:MAX_CASES-1];
    string table_of  [0:MAX_CASES-1];
    int    expect_of [0:MAX_CASES-1];
    real   gain_of   [0:MAX_CASES-1];
    real   rows_of   [0:MAX_CASES-1][0:15];

    task automatic read_cases;
        integer fd, number, count, ending;
        string  line, kind, name, table_file, rest;
        int     expected;
        real    gain, balance, residual;
        real    row [0:15];

        fd = $fopen({folder, "/cases.txt"}, "r");
        if (fd == 0)
            $fatal(1, "tb: cannot open %s/cases.txt", folder);
        case_count = 0;
        ending     = -1;
        number     = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            kind = "";
            void'($sscanf(line, "%s", kind));
            if (kind == "" || kind[0] == "#")
                continue;
            if (ending >= 0)
                $fatal(1, "tb: cases.txt line %0d follows the end line", number);
            if (case_count == MAX_CASES)
                $fatal(1, "tb: cases.txt holds more than %0d cases", MAX_CASES);
            rest = "";
            if (kind == "corner") begin
                count = $sscanf(line, "corner %s table %s expect %d residual_db %f %s",
                                name, table_file, expected, residual, rest);
                if (count != 4)
                    $fatal(1, "tb: cases.txt line %0d: cannot parse '%s'", number, line);
                table_of[case_count] = table_file;
            end else if (kind == "synthetic") begin
                count = $sscanf(line, {"synthetic %s gain_db %f balance %f expect %d imbalance",
                                       " %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s"},
                                name, gain, balance, expected,
                                row[0], row[1], row[2], row[3], row[4], row[5], row[6], row[7],
                                row[8], row[9], row[10], row[11], row[12], row[13], row[14], row[15],
                                rest);
                if (count != 20)
                    $fatal(1, "tb: cases.txt line %0d: cannot parse '%s'", number, line);
                gain_of[case_count] = gain;
                for (int index = 0; index < 16; index++)
                    rows_of[case_count][index] = row[index];
            end else if (kind == "end") begin
                if ($sscanf(line, "end %d %s", ending, rest) != 1)
                    $fatal(1, "tb: cases.txt line %0d: cannot parse '%s'", number, line);
                continue;
            end else begin
                $fatal(1, "tb: cases.txt line %0d: unknown kind '%s'", number, kind);
            end
            if (expected < 0 || expected > 15)
                $fatal(1, "tb: cases.txt line %0d: expected code %0d", number, expected);
            kind_of[case_count]   = kind;
            name_of[case_count]   = name;
            expect_of[case_count] = expected;
            case_count++;
        end
        $fclose(fd);
        if (ending != case_count)
            $fatal(1, "tb: cases.txt ends with %0d cases counted as %0d", case_count, ending);
    endtask

    function automatic int find_case(input string name);
        for (int index = 0; index < case_count; index++)
            if (name_of[index] == name)
                return index;
        $fatal(1, "tb: cases.txt has no case %s", name);
    endfunction

    task automatic load_case(input int index);
        if (kind_of[index] == "corner") begin
            front.read_table({folder, "/", table_of[index]});
        end else begin
            front.clear_table();
            for (int row = 0; row < 16; row++)
                front.set_row(row, gain_of[index] + rows_of[index][row] / 2.0,
                              gain_of[index] - rows_of[index][row] / 2.0);
        end
    endtask

    // -----------------------------------------------------------------------
    // Table cases
    // -----------------------------------------------------------------------
    task automatic run_corner(input int index);
        case_name = name_of[index];
        load_case(index);
        reset();
        run_table_case(0.0, expect_of[index], 1'b1);
    endtask

    // The balance point of the file must be where the rows put it.
    task automatic run_synthetic(input int index);
        int   expected;
        real  offset;
        case_name = name_of[index];
        load_case(index);
        if (nearest_code(0.0) != expect_of[index])
            failure($sformatf("the rows put the nearest code at %0d, the file at %0d",
                              nearest_code(0.0), expect_of[index]));
        reset();
        for (int step = -1; step <= 1; step++) begin
            offset   = step * OFFSET_MV;
            expected = nearest_code(offset);
            run_table_case(offset, expected, 1'b0);
        end
    endtask

    // -----------------------------------------------------------------------
    // Mode changes
    // -----------------------------------------------------------------------
    int first_case, second_case;
    int first_code, second_code;

    // A calibration on the first table from reset, which must hold its code
    task automatic calibrated_start;
        int length;
        load_case(first_case);
        offset_mv = 0.0;
        tone      = 1'b1;
        manual    = 1'b0;
        en        = 1'b1;
        reset();
        calibrate(length);
        if (length < 0 || code !== first_code || done !== 1'b1 || fail !== 1'b0)
            failure($sformatf("first calibration holds %0d DONE %b FAIL %b", code, done, fail));
    endtask

    task automatic check_kept(input logic [3:0] previous, input logic previous_done);
        $display("case %s code %0d fail %b done %b expect kept %0d", case_name, code, fail, done, previous);
        if (code !== previous || half !== 1'b1 || fail !== 1'b1 || done !== previous_done
                || det_en !== 1'b0)
            failure($sformatf("CODE %0d HALF %b FAIL %b DONE %b DET_EN %b, not the kept %0d with FAIL 1 DONE %b",
                              code, half, fail, done, det_en, previous, previous_done));
    endtask

    // Names a case after its start, and starts it from a calibrated code or
    // from reset
    task automatic begin_case(input string name, input bit after_success);
        case_name = {name, after_success ? "_after_done" : "_after_reset"};
        cases++;
        if (after_success) begin
            calibrated_start();
        end else begin
            load_case(first_case);
            reset();
        end
    endtask

    task automatic run_no_tone(input bit after_success, input real offset);
        logic [3:0] previous;
        logic       previous_done;
        int         length;
        begin_case($sformatf("no_tone_%+.0fmV", offset), after_success);
        tone          = 1'b0;
        offset_mv     = offset;
        previous      = code;
        previous_done = done;
        calibrate(length);
        if (length < 0)
            failure("the calibration did not run");
        check_kept(previous, previous_done);
        tone = 1'b1;
    endtask

    // MANUAL high or EN low after the given clocks of DET_EN aborts the
    // calibration and keeps the previous code.
    task automatic run_abort(input bit by_manual, input int after, input bit after_success);
        logic [3:0] previous;
        logic       previous_done;
        int         rises;
        begin_case($sformatf("%s_at_%0d", by_manual ? "manual" : "enable", after), after_success);
        load_case(second_case);
        previous      = code;
        previous_done = done;
        trim          = 4'd3;
        strobes       = 0;
        pulse_cal();
        wait (det_en === 1'b1);
        cycles(after);
        #(CLOCK_NS / 3.0);
        if (by_manual) begin
            manual = 1'b1;
            #(EPSILON_NS);
            if (code !== trim || half !== 1'b1)
                failure("CODE and HALF do not follow MANUAL at once");
        end else begin
            en = 1'b0;
        end
        cycles(4);
        if (det_en !== 1'b0)
            failure("the calibration was not aborted");

        // A calibration request while aborting must not start one.
        rises = det_rises;
        pulse_cal();
        cycles(4);
        if (det_en !== 1'b0 || det_rises != rises)
            failure("a calibration started with MANUAL high or EN low");
        if (by_manual && (code !== trim || half !== 1'b1 || fail !== 1'b1 || done !== previous_done))
            failure("MANUAL does not hold CODE and HALF after the abort");

        settle_pins();
        manual = 1'b0;
        en     = 1'b1;
        cycles(4);
        check_kept(previous, previous_done);
    endtask

    // CAL again during a calibration changes neither its length nor its
    // result, and CAL still high at its end starts no other.
    task automatic run_cal_again;
        int length, reference, again, rises;
        case_name = "cal_again";
        cases++;
        calibrated_start();
        load_case(second_case);
        calibrate(reference);
        if (code !== second_code || done !== 1'b1 || fail !== 1'b0)
            failure($sformatf("second calibration holds %0d DONE %b FAIL %b", code, done, fail));

        load_case(first_case);
        strobes = 0;
        pulse_cal();
        wait (det_en === 1'b1);
        length = 0;
        again  = 0;
        while (det_en === 1'b1 && length < LIMIT_CYCLES) begin
            @(posedge clk);
            length++;
            if (length % 23 == 5)
                again++;
            cal = (length % 23 >= 5 && length % 23 < 9) || length >= reference - 4;
        end
        rises = det_rises;
        cycles(8);
        cal = 1'b0;
        if (det_rises != rises)
            failure("CAL held high started another calibration");
        if (length != reference)
            failure($sformatf("calibration with %0d more CAL pulses took %0d clocks, not %0d",
                              again, length, reference));
        check_result(length, first_code, second_code, 1'b1, 0.0, 1'b0);
    endtask

    // With MANUAL high the code follows TRIM with no clock at all.
    task automatic run_manual_at_rest;
        logic [3:0] previous;
        case_name = "manual_at_rest";
        cases++;
        calibrated_start();
        previous = code;
        settle_pins();
        clock_on = 1'b0;
        #(2.0 * CLOCK_NS);
        manual = 1'b1;
        for (int value = 15; value >= 0; value--) begin
            trim = value;
            #(EPSILON_NS);
            if (code !== trim || half !== 1'b1)
                failure($sformatf("CODE %0d HALF %b with MANUAL high and TRIM %0d", code, half, value));
            #(CLOCK_NS);
        end
        manual = 1'b0;
        #(EPSILON_NS);
        if (code !== previous || half !== 1'b1)
            failure($sformatf("CODE %0d HALF %b after MANUAL fell, not %0d", code, half, previous));
        clock_on = 1'b1;
        cycles(4);
        $display("case %s code %0d fail %b done %b expect kept %0d", case_name, code, fail, done, previous);
        if (done !== 1'b1 || fail !== 1'b0 || code !== previous)
            failure("MANUAL at rest changed the held state");
    endtask

    task automatic run_second_calibration;
        int length;
        case_name = "second_calibration";
        cases++;
        calibrated_start();
        load_case(second_case);
        calibrate(length);
        check_result(length, second_code, first_code, 1'b1, 0.0, 1'b0);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        failures  = 0;
        cases     = 0;
        case_name = "start";
        clock_on  = 1'b1;
        rst_n     = 1'b0;
        cal       = 1'b0;
        manual    = 1'b0;
        en        = 1'b1;
        tone      = 1'b1;
        trim      = 4'd0;
        tone_dbm  = TONE_DBM;
        offset_mv = 0.0;
        strobes        = 0;
        det_rises      = 0;
        tracked_p      = 0;
        tracked_n      = 0;
        tracked_p_last = 0;
        tracked_n_last = 0;
        last_selp      = 1'b0;
        last_seln      = 1'b0;
        last_sampp     = 1'b0;
        last_sampn     = 1'b0;
        last_strobe    = 1'b0;

        if (!$value$plusargs("cal_tables=%s", folder))
            $fatal(1, "tb: +cal_tables=FOLDER is needed");
        read_cases();

        first_case  = find_case("grow_+5.05");
        second_case = find_case("shrink_+10.95");
        first_code  = expect_of[first_case];
        second_code = expect_of[second_case];

        for (int index = 0; index < case_count; index++)
            if (kind_of[index] == "corner")
                run_corner(index);
            else
                run_synthetic(index);

        run_no_tone(1'b0, 0.0);
        for (int step = -1; step <= 1; step++)
            run_no_tone(1'b1, step * OFFSET_MV);
        // Aborts in the start-up wait, at every clock of the first bit and
        // in the third bit, counted in clocks after DET_EN rises
        for (int after = 0; after < STARTUP + BIT_CYCLES + 2; after++)
            if (after == 0 || after == STARTUP / 2 || after >= STARTUP) begin
                run_abort(1'b1, after, 1'b1);
                run_abort(1'b0, after, 1'b1);
            end
        run_abort(1'b1, STARTUP + 2 * BIT_CYCLES + WAIT_CODE, 1'b1);
        run_abort(1'b0, STARTUP + 2 * BIT_CYCLES + WAIT_CODE, 1'b1);
        run_abort(1'b1, STARTUP + WAIT_CODE, 1'b0);
        run_abort(1'b0, STARTUP + WAIT_CODE, 1'b0);
        run_cal_again();
        run_manual_at_rest();
        run_second_calibration();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish(0);
    end

endmodule
