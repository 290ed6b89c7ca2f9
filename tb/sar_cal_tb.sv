// Self-checking testbench of sar_cal around a behavioural model of the filter, trim DAC and comparator.
`timescale 1ns / 1ps

module sar_cal_tb;

    localparam realtime CLOCK_PERIOD = 2000ns;      // 500 kHz
    localparam realtime PH1_DELAY = 150ns;          // CLK through ls_up and clkgen
    localparam realtime SHIFT_DELAY = 100ns;        // ls_up, logic to analog
    localparam real SETTLE_TAU_US = 42.0;           // slowest pole pair of the ladder
    localparam real POWER_UP_TAU_US = 2000.0;       // integrator charge left from power-up
    localparam int CYCLES_TO_DONE = 416;
    localparam int CHECK_TRIAL = 352;              // the one-code check after bit 0
    localparam int MSB_TRIAL = 32;                  // 16 cycles of reset and 16 of settling

    // Bit under trial from this cycle on, or -1
    function automatic int trial_at(int cycle);
        case (cycle)
            32: return 4;
            96: return 3;
            160: return 2;
            224: return 1;
            288: return 0;
            default: return -1;
        endcase
    endfunction

    // DUT
    logic clk, en, bias_ok, cmp;
    logic [4:0] trim;
    logic cal, int_reset, done;

    sar_cal dut (.*);

    // CLOCK
    logic clock_on = 1'b0;
    initial clk = 1'bx;
    always begin
        wait (clock_on);
        clk = 1'b0;
        #(CLOCK_PERIOD / 2) clk = 1'b1;
        #(CLOCK_PERIOD / 2);
    end

    // SCORE
    int failures = 0;
    int reset_unknowns = 0;
    int checks = 0;
    string case_name = "power-up";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("check failed: %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
        end
    endtask

    // TRIM DAC AND FILTER MODEL
    // OUT - VREF in mV; a higher code moves OUT down, code 16 gives no trim
    real step_mv = 1.5;
    real bit_error [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real half_error = 0.0;
    real offset_mv = 0.0;
    real comparator_offset_mv = 0.0;

    logic [4:0] trim_analog;
    logic cal_analog, int_reset_analog;
    assign #(SHIFT_DELAY) trim_analog = trim;
    assign #(SHIFT_DELAY) cal_analog = cal;
    assign #(SHIFT_DELAY) int_reset_analog = int_reset;

    function automatic real dac_mv(input logic [4:0] code);
        real sum = 0.0;
        for (int b = 0; b < 5; b++)
            if (code[b] === 1'b1) sum += step_mv * (2.0 ** b) * (1.0 + bit_error[b]);
        return sum;
    endfunction

    function automatic real half_mv();
        return 0.5 * step_mv * (1.0 + half_error);
    endfunction

    function automatic real settled_mv(input logic [4:0] code, input logic half_on);
        return offset_mv - (dac_mv(code) - dac_mv(5'd16)) + (half_on === 1'b1 ? half_mv() : 0.0);
    endfunction

    // OUT is the settled value plus a fast error (42 us) and a slow one that only INT_RESET clears.
    // INT_RESET holds OUT at VREF, and OUT settles from there once it falls.
    real target_mv = 0.0;
    real fast_error_mv = 0.0;
    real slow_error_mv = 0.0;
    realtime last_change = 0;
    bit emptied = 1'b0;

    function automatic real decay(input real tau_us);
        return $exp(-($realtime - last_change) / 1000.0 / tau_us);
    endfunction

    function automatic real out_mv();
        if (emptied) return 0.0;
        return target_mv + fast_error_mv * decay(SETTLE_TAU_US) + slow_error_mv * decay(POWER_UP_TAU_US);
    endfunction

    task automatic retarget();
        real now_mv, next_mv;
        now_mv = out_mv();
        slow_error_mv = emptied ? 0.0 : slow_error_mv * decay(POWER_UP_TAU_US);
        emptied = int_reset_analog === 1'b1;
        if (emptied) begin
            now_mv = 0.0;
            slow_error_mv = 0.0;
        end
        next_mv = settled_mv(trim_analog, cal_analog);
        fast_error_mv = now_mv - next_mv - slow_error_mv;
        target_mv = next_mv;
        last_change = $realtime;
    endtask

    always @(trim_analog, cal_analog, int_reset_analog) retarget();

    // Power-up state of the integrators, held until INT_RESET
    task automatic power_up_state(input real slow_mv, input real fast_mv);
        retarget();
        slow_error_mv = slow_mv;
        fast_error_mv = fast_mv;
    endtask

    // COMPARATOR MODEL
    // The dynamic latch decides at the PH1 rising edge and shows its reset level (low) outside PH1.
    // The set-reset latch behind it holds the decision until the next strobe and powers up unknown.
    logic ph1;
    logic latch_p = 1'b0, latch_n = 1'b0;
    logic held = 1'bx;
    bit use_held = 1'b1;

    assign #(PH1_DELAY) ph1 = clk;

    // Strobes in cycles flip_from to flip_to after the rise of CAL resolve the wrong way, as a
    // close decision can
    int flip_from = -1, flip_to = -1;
    realtime cal_rise_time;

    function automatic bit flipped();
        int cycle;
        cycle = int'(($realtime - cal_rise_time) / CLOCK_PERIOD);
        return cycle >= flip_from && cycle <= flip_to;
    endfunction

    always @(posedge ph1)
        if (cal_analog === 1'b1) begin
            if ((out_mv() > comparator_offset_mv) ^ flipped()) latch_p = 1'b1;
            else latch_n = 1'b1;
        end

    always @(negedge ph1) begin
        latch_p = 1'b0;
        latch_n = 1'b0;
    end

    always @(posedge latch_p) held = 1'b1;
    always @(posedge latch_n) held = 1'b0;

    assign cmp = use_held ? held : latch_p;

    // RESET TEST
    // Once reset has been asserted, no output may be unknown at any clock edge or reset check
    bit reset_seen = 1'b0;

    // Icarus 13 gives $isunknown of a concatenation as 1, so it takes a named vector
    wire [7:0] outputs = {trim, cal, int_reset, done};

    function automatic bit outputs_unknown();
        return $isunknown(outputs);
    endfunction

    always @(negedge en, negedge bias_ok) begin
        #1;
        if (en === 1'b0 || bias_ok === 1'b0) reset_seen = 1'b1;
    end

    always @(posedge clk, negedge clk)
        if (reset_seen && outputs_unknown()) begin
            reset_unknowns++;
            if (reset_unknowns <= 10) $display("unknown output: %s: %b %b %b %b at %0.3f us", case_name, trim, cal,
                                               int_reset, done, $realtime / 1000.0);
        end

    task automatic check_reset_values(input string when);
        if (outputs_unknown()) begin
            reset_unknowns++;
            $display("unknown output: %s: %s", case_name, when);
        end
        check(trim === 5'd16 && cal === 1'b0 && int_reset === 1'b0 && done === 1'b0, {"reset values ", when});
    endtask

    // EXPECTED RESULT
    // The search ends on the highest code whose OUT, with the half step, is above the comparator's trip
    function automatic int expected_code();
        for (int code = 31; code >= 0; code--)
            if (settled_mv(code[4:0], 1'b1) > comparator_offset_mv) return code;
        return 0;
    endfunction

    function automatic bit in_range();
        return settled_mv(5'd0, 1'b1) > comparator_offset_mv && settled_mv(5'd31, 1'b1) <= comparator_offset_mv;
    endfunction

    // OUT at each decision still carries part of the last code change (about 5% of a bit-3 step at
    // 64 cycles a trial), and the MSB decision part of the way from VREF after INT_RESET. Where that
    // error spans the trip point it can turn the decision, and the residual can miss its band by up
    // to the error. The strobe that a decision reads lies about three cycles before the trial ends.
    localparam int DECISION_LEAD = 3;
    real decision_error_mv = 0.0;

    task automatic note_decision_error();
        real settled, error;
        settled = settled_mv(trim_analog, cal_analog);
        error = out_mv() - settled;
        error = error < 0.0 ? -error : error;
        if (settled - comparator_offset_mv < error && comparator_offset_mv - settled < error
                && error > decision_error_mv)
            decision_error_mv = error;
    endtask

    // The residual, taken from the comparator's trip point, lies between minus the half step and the
    // local step less the half step
    function automatic real residual_limit_mv(input int code);
        real local_step;
        local_step = code < 31 ? settled_mv(code[4:0], 1'b0) - settled_mv(code[4:0] + 5'd1, 1'b0) : step_mv;
        return (half_mv() > local_step - half_mv() ? half_mv() : local_step - half_mv()) + 0.1 + decision_error_mv;
    endfunction

    // CALIBRATION WATCH
    // Follows one calibration edge by edge from the rise of CAL and checks its sequence
    realtime done_time;

    task automatic watch_calibration(input realtime started, output int code);
        logic [4:0] previous;
        int trial;
        bit started_ok = 1'b0;

        fork
            begin
                wait (cal === 1'b1);
                started_ok = 1'b1;
            end
            #(6 * CLOCK_PERIOD);
        join_any
        disable fork;
        check(started_ok, "CAL rises within 6 cycles of EN and BIASOK");
        if (!started_ok) begin
            code = -1;
            return;
        end
        cal_rise_time = $realtime;
        check($realtime - started <= 4 * CLOCK_PERIOD, "synchronisation within 4 cycles");
        check(int_reset === 1'b1 && trim === 5'd16 && done === 1'b0, "INT_RESET rises with CAL");

        previous = trim;
        decision_error_mv = 0.0;
        for (int cycle = 1; cycle <= CYCLES_TO_DONE; cycle++) begin
            @(posedge clk);
            #1;
            if (cycle >= MSB_TRIAL && (cycle - MSB_TRIAL) % 64 == 64 - DECISION_LEAD) note_decision_error();
            check(int_reset === (cycle < 16), $sformatf("INT_RESET in cycle %0d", cycle));
            check(cal === (cycle < CYCLES_TO_DONE), $sformatf("CAL in cycle %0d", cycle));
            check(done === (cycle >= CYCLES_TO_DONE), $sformatf("DONE in cycle %0d", cycle));
            trial = trial_at(cycle);
            if (cycle < MSB_TRIAL) check(trim === 5'd16, $sformatf("mid code in cycle %0d", cycle));
            else if (trial >= 0) begin
                check(trim[trial] === 1'b1 && (trim & ((5'd1 << trial) - 5'd1)) == 5'd0,
                      $sformatf("trial of bit %0d in cycle %0d", trial, cycle));
                check(((trim ^ previous) >> (trial + 2)) == 5'd0 || trial >= 3,
                      $sformatf("decided bits kept in cycle %0d", cycle));
            end else if (cycle == CHECK_TRIAL)
                check(previous[0] === 1'b1 && (trim == previous + 5'd1 || trim == previous - 5'd1
                                               || (previous == 5'd31 && trim == 5'd31)),
                      $sformatf("check code %0d next to the bit-0 trial %0d", trim, previous));
            else if (cycle == CYCLES_TO_DONE)
                check(trim == previous || (previous != 5'd0 && trim == previous - 5'd1),
                      $sformatf("final code %0d from the check code %0d", trim, previous));
            else if (cycle < CYCLES_TO_DONE)
                check(trim === previous, $sformatf("code steady in cycle %0d", cycle));
            previous = trim;
        end
        done_time = $realtime;
        code = trim;

        // DONE and the code hold until EN falls
        repeat (20) begin
            @(posedge clk);
            #1;
            check(done === 1'b1 && cal === 1'b0 && trim === previous, "DONE and code held");
        end
    endtask

    // One calibration from a state of reset, with the analog model already set
    task automatic calibrate(output int code, output real residual_mv);
        realtime started;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check_reset_values("with EN low");
        #(0.37 * CLOCK_PERIOD);
        en = 1'b1;
        bias_ok = 1'b1;
        started = $realtime;
        watch_calibration(started, code);
        residual_mv = settled_mv(trim_analog, cal_analog);
        if (code >= 0)
            check(done_time - started <= 0.9ms, $sformatf("DONE %0.1f us after EN", (done_time - started) / 1000.0));
    endtask

    // The code itself is checked only away from a trip point, where no settling error can turn a decision
    function automatic bit clear_of_trip(input int code);
        real margin = 0.7;
        if (code < 31 && settled_mv(code[4:0] + 5'd1, 1'b1) > comparator_offset_mv - margin) return 1'b0;
        return settled_mv(code[4:0], 1'b1) > comparator_offset_mv + margin;
    endfunction

    task automatic check_result(input int code, input real residual_mv, input string what);
        int expected;
        expected = expected_code();
        if (in_range()) begin
            if (clear_of_trip(expected))
                check(code == expected, $sformatf("%s: code %0d, expected %0d", what, code, expected));
            check(residual_mv - comparator_offset_mv >= -residual_limit_mv(code)
                  && residual_mv - comparator_offset_mv <= residual_limit_mv(code),
                  $sformatf("%s: residual %0.3f mV beyond %0.1f +-%0.3f mV", what, residual_mv, comparator_offset_mv,
                            residual_limit_mv(code)));
        end else
            check(code == expected, $sformatf("%s: code %0d outside the range, expected %0d", what, code, expected));
    endtask

    task automatic draw_mismatch();
        int seed = 20240611;
        for (int b = 0; b < 5; b++) bit_error[b] = ($dist_uniform(seed, -3000, 3000)) / 100000.0;
        half_error = ($dist_uniform(seed, -3000, 3000)) / 100000.0;
    endtask

    task automatic no_mismatch();
        foreach (bit_error[b]) bit_error[b] = 0.0;
        half_error = 0.0;
    endtask

    // CASES
    int code, sweep_failures_before;
    real residual;
    realtime en_time, bias_time;
    real step_mv_list [2] = '{1.17, 1.785};    // -22% at -40 C, +19% at 85 C
    real comparator_offsets [2] = '{3.0, -3.0};
    int known_codes [2] = '{16, 20};             // +2.9 mV offset, ideal DAC, half step 0.75 mV
    real known_residuals [2] = '{2.9, -3.1};

    // Watch a calibration that starts now and check its code and residual
    task automatic watch_from_now(input string what);
        en_time = $realtime;
        watch_calibration(en_time, code);
        residual = settled_mv(trim_analog, cal_analog);
        check_result(code, residual, what);
    endtask

    initial begin
        if ($test$plusargs("vcd")) begin
            $dumpfile("sar_cal_tb.vcd");
            $dumpvars(0, sar_cal_tb);
        end

        // Power-up: unknown everywhere, EN already high, BIASOK unknown then low, no clock yet
        en = 1'b1;
        bias_ok = 1'bx;
        offset_mv = 4.2;
        #500;
        bias_ok = 1'b0;
        #10;
        check_reset_values("BIASOK low, no clock");
        #1000;
        clock_on = 1'b1;
        power_up_state(30.0, 0.0);
        repeat (20) @(posedge clk);
        #1;
        check_reset_values("BIASOK low, clock running");
        #100us;
        bias_ok = 1'b1;
        watch_from_now("power-up");

        // Measurement sanity: ideal DAC, known offsets give known codes and residuals
        case_name = "sanity";
        no_mismatch();
        offset_mv = 2.9;
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 18, $sformatf("+2.9 mV gives code %0d, expected 18", code));
        check(residual > -0.11 && residual < -0.09, $sformatf("+2.9 mV leaves %0.3f mV, expected -0.1 mV", residual));
        offset_mv = -20.0;
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 3, $sformatf("-20 mV gives code %0d, expected 3", code));
        check(residual > -0.51 && residual < -0.49, $sformatf("-20 mV leaves %0.3f mV, expected -0.5 mV", residual));

        // The comparator without its set-reset latch shows only its reset level at CLK, so every bit is dropped
        case_name = "sanity, latch in reset";
        offset_mv = 2.9;
        use_held = 1'b0;
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 0, $sformatf("a comparator read in reset gives code %0d, expected 0", code));
        use_held = 1'b1;

        // The power-up state that INT_RESET clears would leave the code off without it
        case_name = "sanity, power-up state";
        offset_mv = 0.0;
        power_up_state(-30.0, 0.0);
        calibrate(code, residual);
        check(code == 16, $sformatf("30 mV power-up state gives code %0d, expected 16", code));

        // EN before BIASOK, with the bias 80 us late
        case_name = "EN before BIASOK";
        draw_mismatch();
        offset_mv = -7.3;
        en = 1'b0;
        bias_ok = 1'b0;
        power_up_state(25.0, 0.0);
        repeat (3) @(posedge clk);
        #(0.61 * CLOCK_PERIOD);
        en = 1'b1;
        en_time = $realtime;
        #80us;
        #1;
        check_reset_values("BIASOK still low");
        bias_ok = 1'b1;
        bias_time = $realtime;
        watch_calibration($realtime, code);
        residual = settled_mv(trim_analog, cal_analog);
        check_result(code, residual, "EN before BIASOK");
        check(done_time - bias_time <= 0.9ms, $sformatf("DONE %0.1f us after BIASOK", (done_time - bias_time) / 1000.0));
        check(done_time - en_time <= 1ms, $sformatf("DONE %0.1f us after EN", (done_time - en_time) / 1000.0));

        // BIASOK lost after DONE resets the logic at once
        case_name = "BIASOK lost";
        bias_ok = 1'b0;
        #10;
        check_reset_values("BIASOK fallen");
        bias_ok = 1'b1;

        // EN falling during the search, then a full calibration from the start
        case_name = "EN falling during the search";
        offset_mv = 13.4;
        power_up_state(0.0, 0.0);
        en = 1'b0;
        repeat (3) @(posedge clk);
        en = 1'b1;
        wait (cal === 1'b1);
        repeat (250) @(posedge clk);
        #(0.3 * CLOCK_PERIOD);
        en = 1'b0;
        #10;
        check_reset_values("EN fallen mid-search");
        repeat (5) @(posedge clk);
        #1;
        check_reset_values("EN low mid-search");
        offset_mv = -11.9;
        power_up_state(10.0, 0.0);
        en = 1'b1;
        watch_from_now("after EN fell mid-search");

        // A short EN low pulse between clock edges restarts the calibration too
        case_name = "EN pulse";
        offset_mv = 5.5;
        #(0.2 * CLOCK_PERIOD);
        en = 1'b0;
        #100;
        check_reset_values("EN pulse");
        en = 1'b1;
        watch_from_now("after an EN pulse");

        // Offset sweep with DAC mismatch and a power-up state of either sign
        case_name = "sweep";
        sweep_failures_before = failures;
        for (int tenth = -200; tenth <= 200; tenth++) begin
            offset_mv = tenth / 10.0;
            power_up_state(tenth % 2 ? 40.0 : -40.0, 0.0);
            calibrate(code, residual);
            check_result(code, residual, $sformatf("offset %0.1f mV", offset_mv));
        end
        $display("sweep: %0d failed checks over 401 offsets", failures - sweep_failures_before);

        // Trim step at -40 C and 85 C, over the trim range of each
        foreach (step_mv_list[i]) begin
            step_mv = step_mv_list[i];
            case_name = $sformatf("sweep, step %0.3f mV", step_mv);
            for (int tenth = -180; tenth <= 180; tenth += 9) begin
                offset_mv = tenth / 10.0;
                power_up_state(0.0, 0.0);
                calibrate(code, residual);
                check_result(code, residual, $sformatf("offset %0.1f mV", offset_mv));
            end
        end

        // Comparator offset of either sign: the search nulls OUT to the trip point, not to VREF
        step_mv = 1.5;
        foreach (comparator_offsets[i]) begin
            comparator_offset_mv = comparator_offsets[i];
            case_name = $sformatf("comparator offset %+0.1f mV", comparator_offset_mv);
            no_mismatch();
            offset_mv = 2.9;
            power_up_state(0.0, 0.0);
            calibrate(code, residual);
            check(code == known_codes[i], $sformatf("+2.9 mV gives code %0d, expected %0d", code, known_codes[i]));
            check(residual > known_residuals[i] - 0.01 && residual < known_residuals[i] + 0.01,
                  $sformatf("+2.9 mV leaves %0.3f mV, expected %0.1f mV", residual, known_residuals[i]));
            draw_mismatch();
            sweep_failures_before = failures;
            for (int tenth = -200; tenth <= 200; tenth += 7) begin
                offset_mv = tenth / 10.0;
                power_up_state(tenth % 2 ? 40.0 : -40.0, 0.0);
                calibrate(code, residual);
                check_result(code, residual, $sformatf("offset %0.1f mV", offset_mv));
            end
            $display("sweep: %0d failed checks over 58 offsets with a comparator offset of %+0.1f mV",
                     failures - sweep_failures_before, comparator_offset_mv);
        end
        comparator_offset_mv = 0.0;

        // One close decision the wrong way. The last strobes of the MSB wait resolve against OUT:
        // 0.44 mV of offset lies 0.85 mV above a +0.34 mV trip at the mid code, and the search
        // without its check ends on 15 with 2.35 mV left. Then the mirror case, a part that wants
        // 15 with its MSB kept.
        no_mismatch();
        comparator_offset_mv = 0.34;
        offset_mv = 0.44;
        case_name = "wrong MSB decision, low";
        flip_from = MSB_TRIAL + 64 - 8;
        flip_to = MSB_TRIAL + 64;
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 16, $sformatf("a low MSB decision on +0.44 mV gives code %0d, expected 16", code));
        check(residual > 0.43 && residual < 0.45, $sformatf("it leaves %0.3f mV, expected 0.44 mV", residual));
        comparator_offset_mv = 0.0;
        offset_mv = -1.25;
        case_name = "wrong MSB decision, high";
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 15, $sformatf("a high MSB decision on -1.25 mV gives code %0d, expected 15", code));
        check(residual > 0.24 && residual < 0.26, $sformatf("it leaves %0.3f mV, expected 0.25 mV", residual));

        // A close bit-2 decision the wrong way: code 20 lies 0.2 mV above the trip
        case_name = "wrong bit-2 decision";
        offset_mv = 5.45;
        flip_from = MSB_TRIAL + 3 * 64 - 8;
        flip_to = MSB_TRIAL + 3 * 64;
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 20, $sformatf("a low bit-2 decision on +5.45 mV gives code %0d, expected 20", code));
        check_result(code, residual, "wrong bit-2 decision");

        // A close check decision the wrong way costs one code, no more: code 18 lies 0.2 mV above
        // the trip, and the check reads it low
        case_name = "wrong check decision";
        flip_from = CHECK_TRIAL + 64 - 8;
        flip_to = CHECK_TRIAL + 64;
        offset_mv = 2.45;
        power_up_state(0.0, 0.0);
        calibrate(code, residual);
        check(code == 17, $sformatf("+2.45 mV with a low check gives code %0d, expected 17", code));
        check(residual > 0.94 && residual < 0.96, $sformatf("it leaves %0.3f mV, expected 0.95 mV", residual));
        flip_from = -1;
        flip_to = -1;

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // WATCHDOG
    initial begin
        #2s;
        $display("check failed: watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
