// Self-checking testbench of the staged sequencer around the real-number model of the cell.
`timescale 1ns/1ps

module seq_bench;

    localparam real PERIOD = 1000.0;
    localparam real ACCURACY = 0.03;          // IOUT against the target
    localparam real FINE_STEP = 0.003;        // read current step of a fine pulse at the target
    localparam real TINY_RATE = 1e-12;        // V a cycle, a cell that does not move

    // DEVICES
    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       start = 1'b0;
    logic [4:0] code = 5'd0;
    logic [7:0] t_inject = 8'd1;
    logic [7:0] t_verify = 8'd1;
    logic       cmp_out;
    logic       supply_ok = 1'b1;
    logic       done, fail, test;
    logic [1:0] stage;
    logic [7:0] count;
    logic [4:0] dac_code;
    logic       p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk;

    fgtrim_seq seq (.*);
    fgtrim_model trim (.p_id, .cmp_clk, .test, .dac_code, .cmp_out);

    // CLOCK AND WATCHDOG
    // Every wait adds its own bound to the budget. The watchdog counts the periods
    // of the clock source, so it also ends a wait made while the clock is stopped.
    longint cycles = 0;
    longint ticks = 0;                        // half periods of the clock source
    longint budget = 1000;

    always #(PERIOD / 2) begin
        if (clock_on) clk = ~clk;
        ticks++;
        if (ticks > 2 * budget) begin
            check(1'b0, $sformatf("watchdog after %0d periods", ticks / 2));
            finish_run();
        end
    end

    always @(posedge clk) cycles++;

    // CHECKS
    int    failures = 0;
    int    checks = 0;
    string name = "power_up";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (cycle %0d)", name, what, cycles);
        end
    endtask

    task automatic finish_run();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    endtask

    // STAGE LADDER
    function automatic int stage_code(input int value, input int level);
        case (level)
            0: return value >> 2;
            1: return (7 * value) / 8;
            default: return value;
        endcase
    endfunction

    function automatic int stage_width(input int inject, input int level);
        case (level)
            0: return inject << 6;
            1: return inject << 3;
            default: return inject;
        endcase
    endfunction

    function automatic int stage_limit(input int level);
        case (level)
            0: return int'(seq.COARSE_LIMIT);
            1: return int'(seq.MEDIUM_LIMIT);
            default: return int'(seq.FINE_LIMIT);
        endcase
    endfunction

    function automatic string stage_name(input int level);
        case (level)
            0: return "coarse";
            1: return "medium";
            2: return "fine";
            default: return $sformatf("stage %0d", level);
        endcase
    endfunction

    // Upper bound of one run: every stage at its limit, each pulse with its verify.
    function automatic longint run_bound(input int inject, input int verify);
        longint total;
        total = 100;
        for (int level = 0; level < 3; level++)
            total += longint'(stage_limit(level) + 1) * (stage_width(inject, level) + verify + 20);
        return total;
    endfunction

    // CELL
    real rate_near, rate_fresh, rate_high, step_edge;    // as loaded

    function automatic real read_at(input real gate);
        return trim.read_current(gate, 1'b0);
    endfunction

    function automatic real iout();
        return trim.read_current(trim.fg, 1'b1);
    endfunction

    function automatic real target(input int value);
        return trim.dac_current(5'(value));
    endfunction

    // The read current falls as the FG rises.
    function automatic real gate_for(input real current);
        real low, high, middle;
        low = trim.curve_fg[0];
        high = trim.curve_fg[trim.curve_points - 1];
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (read_at(middle) > current) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic bit flips(input real current, input int value);
        return current - trim.dac_current(5'(value)) > trim.cmp_offset;
    endfunction

    // Pulse width for a fine step of FINE_STEP at the target, as the width table gives
    // the tester. Code 0 takes the width of code 1.
    function automatic int fine_width(input int value);
        real gate, slope, width;
        gate = gate_for(target(value == 0 ? 1 : value));
        slope = $ln(read_at(gate - 1e-3) / read_at(gate + 1e-3)) / 2e-3;
        if (slope <= 0.0) return 1;
        width = (FINE_STEP / slope - trim.step_edge) / trim.injection_rate(gate);
        if (width < 1.0) return 1;
        if (width > 255.0) return 255;
        return $rtoi(width + 0.5);
    endfunction

    function automatic void set_rates(input real rate, input real edge_step);
        trim.rate_near = rate;
        trim.rate_fresh = rate;
        trim.rate_high = rate;
        trim.step_edge = edge_step;
    endfunction

    // STAGE MONITOR
    int    run_code, run_inject, run_verify;
    int    pulses [0:2];
    int    strobes [0:2];
    int    seen_code [0:2];                   // DAC code at the stage's last strobe
    int    seen_width [0:2];                  // width of the stage's last pulse, cycles
    int    entries;                           // rises of p_rd
    int    test_rises;
    int    code_errors, width_errors, step_errors, verify_errors;
    string code_note, width_note, step_note, verify_note;
    bit    watch = 1'b0;                      // order of the switch controls
    bit    cut = 1'b1;                        // durations, off while the bench cuts a pulse short

    function automatic void clear_monitor();
        pulses = '{0, 0, 0};
        strobes = '{0, 0, 0};
        seen_code = '{-1, -1, -1};
        seen_width = '{-1, -1, -1};
        entries = 0;
        test_rises = 0;
        code_errors = 0;
        width_errors = 0;
        step_errors = 0;
        verify_errors = 0;
        code_note = "";
        width_note = "";
        step_note = "";
        verify_note = "";
    endfunction

    function automatic bit spaced(input real first, input real second, input int clocks);
        return (second - first) > clocks * PERIOD - 1.0 && (second - first) < clocks * PERIOD + 1.0;
    endfunction

    function automatic int clocks_between(input real first, input real second);
        return $rtoi((second - first) / PERIOD + 0.5);
    endfunction

    function automatic void step_error(input string what);
        step_errors++;
        if (step_note == "") step_note = $sformatf("%s at cycle %0d", what, cycles);
    endfunction

    function automatic void verify_error(input string what);
        verify_errors++;
        if (verify_note == "") verify_note = $sformatf("%s at cycle %0d", what, cycles);
    endfunction

    // SWITCH MONITOR
    // Outside test_en low the controls form a thermometer code that moves one step
    // at a time.
    wire [4:0]  switches = {p_id, p_bd, p_wp, p_cg, p_rd};
    logic [4:0] switches_last = 5'd0;
    real        rise [0:4];
    real        fall [0:4];
    int         pulse_stage;
    bit         full_pulse = 1'b0;

    function automatic bit thermometer(input logic [4:0] value);
        return (value & (value + 5'd1)) === 5'd0;
    endfunction

    function automatic int changed(input logic [4:0] first, input logic [4:0] second);
        int total;
        total = 0;
        for (int index = 0; index < 5; index++)
            if (first[index] !== second[index]) total++;
        return total;
    endfunction

    always @(switches) begin
        for (int index = 0; index < 5; index++)
            if (switches[index] !== switches_last[index]) begin
                if (switches[index] === 1'b1) rise[index] = $realtime;
                else fall[index] = $realtime;
            end

        // a lost supply takes every control out at once, as test_en low does
        if (watch && test_en === 1'b1 && !(supply_ok === 1'b0 && switches === 5'd0)) begin
            if (!thermometer(switches) || changed(switches, switches_last) > 1)
                step_error($sformatf("switches %b to %b", switches_last, switches));
        end

        if (switches[0] === 1'b1 && switches_last[0] !== 1'b1) entries++;

        if (switches[4] === 1'b1 && switches_last[4] !== 1'b1) begin
            pulses[stage]++;
            pulse_stage = stage;
            full_pulse = 1'b1;
            if (watch && !(spaced(rise[0], rise[1], 1) && spaced(rise[1], rise[2], 1) &&
                           spaced(rise[2], rise[3], 1) && spaced(rise[3], rise[4], 2)))
                step_error($sformatf("step-in spacing %0d %0d %0d %0d clocks",
                                     clocks_between(rise[0], rise[1]), clocks_between(rise[1], rise[2]),
                                     clocks_between(rise[2], rise[3]), clocks_between(rise[3], rise[4])));
        end

        if (switches[4] === 1'b0 && switches_last[4] === 1'b1 && !cut) begin
            seen_width[pulse_stage] = clocks_between(rise[4], fall[4]);
            if (seen_width[pulse_stage] != stage_width(run_inject, pulse_stage)) begin
                width_errors++;
                if (width_note == "")
                    width_note = $sformatf("%s pulse of %0d cycles, expected %0d", stage_name(pulse_stage),
                                           seen_width[pulse_stage], stage_width(run_inject, pulse_stage));
            end
        end

        if (switches[0] === 1'b0 && switches_last[0] === 1'b1) begin
            // rst_n takes p_id back at once, up to two clocks ahead of p_bd
            if (watch && full_pulse && test_en === 1'b1 && supply_ok === 1'b1 &&
                !((spaced(fall[4], fall[3], 1) ||
                   (rst_n === 1'b0 && fall[3] - fall[4] > PERIOD - 1.0 && fall[3] - fall[4] < 2 * PERIOD + 1.0)) &&
                  spaced(fall[3], fall[2], 1) &&
                  spaced(fall[2], fall[1], 1) && spaced(fall[1], fall[0], 1)))
                step_error($sformatf("step-out spacing %0d %0d %0d %0d clocks",
                                     clocks_between(fall[4], fall[3]), clocks_between(fall[3], fall[2]),
                                     clocks_between(fall[2], fall[1]), clocks_between(fall[1], fall[0])));
            full_pulse = 1'b0;
        end

        switches_last = switches;
    end

    // VERIFY MONITOR
    real reset_rise, reset_fall, strobe_rise;

    always @(posedge cmp_rst) reset_rise = $realtime;

    always @(posedge test) test_rises++;

    always @(negedge cmp_rst) begin
        reset_fall = $realtime;
        if (!cut && !spaced(reset_rise, reset_fall, 4))
            verify_error($sformatf("cmp_rst high %0d cycles", clocks_between(reset_rise, reset_fall)));
    end

    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        strobes[stage]++;
        seen_code[stage] = dac_code;
        if (dac_code != stage_code(run_code, stage)) begin
            code_errors++;
            if (code_note == "")
                code_note = $sformatf("%s DAC code %0d for code %0d, expected %0d", stage_name(stage),
                                      dac_code, run_code, stage_code(run_code, stage));
        end
        if (!cut && !spaced(reset_fall, strobe_rise, run_verify > 1 ? run_verify : 1))
            verify_error($sformatf("integration of %0d cycles, expected %0d",
                                   clocks_between(reset_fall, strobe_rise), run_verify));
    end

    always @(negedge cmp_clk)
        if (!cut && !spaced(strobe_rise, $realtime, 1))
            verify_error($sformatf("cmp_clk high %0d cycles", clocks_between(strobe_rise, $realtime)));

    // SEQUENCE HELPERS
    task automatic clocks(input int number);
        budget += number;
        repeat (number) @(posedge clk);
        #1;
    endtask

    task automatic begin_case(input string text);
        name = text;
        clear_monitor();
        trim.rate_near = rate_near;
        trim.rate_fresh = rate_fresh;
        trim.rate_high = rate_high;
        trim.step_edge = step_edge;
        watch = 1'b1;
        cut = 1'b0;
    endtask

    // START is held for three clocks, so the run has loaded the code on return.
    task automatic launch(input int value, input int inject, input int verify);
        @(negedge clk);
        code = 5'(value);
        t_inject = 8'(inject);
        t_verify = 8'(verify);
        run_code = value;
        run_inject = inject;
        run_verify = verify;
        start = 1'b1;
        clocks(3);
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_end();
        longint limit, waited;
        limit = run_bound(run_inject, run_verify);
        budget += limit;
        waited = 0;
        while (!(done || fail) && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #1;
        if (!(done || fail)) check(1'b0, $sformatf("no DONE or FAIL within %0d cycles", limit));
    endtask

    // Returns while the stage's first pulse is high, or once it has ended.
    task automatic wait_pulse(input int level, input bit ended);
        longint limit, waited;
        limit = run_bound(run_inject, run_verify);
        budget += limit;
        waited = 0;
        while (!(pulses[level] > 0 && p_id === !ended) && !(done || fail) && waited < limit) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (!(pulses[level] > 0 && p_id === !ended))
            check(1'b0, $sformatf("no %s pulse", stage_name(level)));
    endtask

    function automatic bit switches_off();
        return {p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test} === 8'd0;
    endfunction

    function automatic bit outputs_known();
        return (^{done, fail, stage, count, dac_code, p_rd, p_cg, p_wp, p_bd, p_id,
                  cmp_rst, cmp_clk, test}) !== 1'bx;
    endfunction

    function automatic bit status_clear();
        return {done, fail, stage, count, dac_code} === 17'd0;
    endfunction

    function automatic bit on_target(input real current, input int value);
        return current > (1.0 - ACCURACY) * target(value) && current < (1.0 + ACCURACY) * target(value);
    endfunction

    function automatic string error_text(input int value);
        if (target(value) > 0.0) return $sformatf("%.2f%%", 100.0 * (iout() / target(value) - 1.0));
        return $sformatf("%.3g A against none", iout());
    endfunction

    task automatic check_monitor();
        check(step_errors == 0, $sformatf("%0d switch order errors, first %s", step_errors, step_note));
        check(verify_errors == 0, $sformatf("%0d verify timing errors, first %s", verify_errors, verify_note));
        check(code_errors == 0, $sformatf("%0d strobes with a wrong DAC code, first %s", code_errors, code_note));
        check(width_errors == 0, $sformatf("%0d pulses of a wrong width, first %s", width_errors, width_note));
    endtask

    // Asserts rst_n in the middle of a pulse and follows the switch controls out.
    task automatic reset_in_pulse(input int level, input int hold);
        real asserted;
        clocks(hold);
        @(negedge clk);
        check(p_id === 1'b1 && stage == level, "rst_n not asserted within the pulse");
        cut = 1'b1;
        rst_n = 1'b0;
        asserted = $realtime;
        #1;
        check(status_clear(), $sformatf("status not cleared at once: done %b fail %b stage %0d count %0d dac_code %0d",
                                       done, fail, stage, count, dac_code));
        check({cmp_rst, cmp_clk, test} === 3'd0, "cmp_rst, cmp_clk or test high after rst_n");
        check(p_id === 1'b0, "p_id still high at once after rst_n");
        clocks(7);
        check(fall[4] >= asserted && fall[4] - asserted <= 1.0, "p_id did not fall with rst_n");
        check(fall[3] - fall[4] >= PERIOD - 1.0 && fall[3] - fall[4] <= 2 * PERIOD + 1.0 &&
              spaced(fall[3], fall[2], 1) &&
              spaced(fall[2], fall[1], 1) && spaced(fall[1], fall[0], 1),
              $sformatf("step-out after rst_n spaced %0d %0d %0d %0d clocks",
                        clocks_between(fall[4], fall[3]), clocks_between(fall[3], fall[2]),
                        clocks_between(fall[2], fall[1]), clocks_between(fall[1], fall[0])));
        check(outputs_known(), "an output is unknown after the step-out");
        check(switches_off() && status_clear(), "not idle after the step-out under rst_n");
        @(negedge clk) rst_n = 1'b1;
        clocks(3);
        check(switches_off() && status_clear(), "not idle after rst_n is released");
        cut = 1'b0;
    endtask

    // test_en low in a pulse with the clock stopped low.
    task automatic drop_test_en();
        @(negedge clk);
        #100 clock_on = 1'b0;
        #200;
        cut = 1'b1;
        test_en = 1'b0;
        #1;
        check(switches_off(), $sformatf("controls not low at once with test_en low: %b",
                                        {p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test}));
        #(10 * PERIOD);
        check(switches_off() && clk === 1'b0, "controls not held low with the clock stopped");
    endtask

    // Follows the controls for some clocks with test_en high and the run abandoned.
    task automatic hold_abandoned(input int number);
        int raised;
        raised = 0;
        budget += number;
        repeat (number) begin
            @(posedge clk);
            #1;
            if (!switches_off()) raised++;
        end
        check(raised == 0, $sformatf("controls high in %0d of %0d clocks after test_en returned", raised, number));
        check(!done && !fail, $sformatf("abandoned run ended with done %b fail %b", done, fail));
        check(pulses[0] + pulses[1] + pulses[2] == 1, "pulses after test_en returned");
    endtask

    // Drops supply_ok at a falling clock edge, or for a fifth of a clock between
    // two edges, and follows the run to FAIL with every control out at once.
    task automatic drop_supply(input bit glitch = 1'b0);
        real   dropped;
        int    waited, kept_stage, kept_count, kept_pulses;
        logic [4:0] held;
        bit    raised;
        @(negedge clk);
        cut = 1'b1;
        held = switches;
        raised = 1'b0;
        supply_ok = 1'b0;
        dropped = $realtime;
        #1;
        check({p_id, p_bd, p_wp, p_cg, p_rd} === 5'd0 && {cmp_rst, cmp_clk, test} === 3'd0,
              $sformatf("controls %b and %b 1 ns after supply_ok fell", {p_id, p_bd, p_wp, p_cg, p_rd},
                        {cmp_rst, cmp_clk, test}));
        if (glitch) begin
            #(PERIOD / 5 - 1);
            supply_ok = 1'b1;
        end
        kept_stage = stage;
        kept_count = count;
        kept_pulses = pulses[0] + pulses[1] + pulses[2];
        waited = 0;
        budget += 10;
        while (!fail && waited < 10) begin
            @(posedge clk);
            #1;
            waited++;
            if (!switches_off()) raised = 1'b1;
        end
        check(fail && !done && waited <= 3, $sformatf("done %b fail %b %0d clocks after supply_ok fell",
                                                     done, fail, waited));
        check(stage == kept_stage && count == kept_count,
              $sformatf("stage %0d count %0d at FAIL, expected %0d and %0d", stage, count, kept_stage, kept_count));
        check({cmp_rst, cmp_clk, test} === 3'd0, "cmp_rst, cmp_clk or test high after the supply FAIL");
        clocks(6);
        check(switches_off() && outputs_known(), "not idle six clocks after the supply FAIL");
        check(pulses[0] + pulses[1] + pulses[2] == kept_pulses, "a pulse started after supply_ok fell");

        // Every control that was high fell with supply_ok and none came back.
        check(!raised, "a control rose again before FAIL");
        for (int index = 4; index >= 0; index--)
            if (held[index] === 1'b1)
                check(fall[index] >= dropped && fall[index] < dropped + 1.0,
                      $sformatf("control %0d fell %.0f ns after supply_ok", index, fall[index] - dropped));

        @(negedge clk) supply_ok = 1'b1;
        clocks(3);
        cut = 1'b0;
    endtask

    // Starts a run whose cell does not move from between the stage's own codes, and
    // drops supply_ok in the stage's first injection, in its first verify after a
    // pulse, or as the switches step in for its second pulse.
    task automatic supply_case(input int stage_level, input string where, input bit glitch = 1'b0);
        real start_current;
        begin_case($sformatf("supply_%s_%s%s", stage_name(stage_level), where, glitch ? "_glitch" : ""));
        set_rates(TINY_RATE, 0.0);
        case (stage_level)
            0: start_current = 0.5 * target(stage_code(16, 0));
            1: start_current = $sqrt(target(stage_code(16, 0)) * target(stage_code(16, 1)));
            default: start_current = $sqrt(target(stage_code(16, 1)) * target(16));
        endcase
        trim.fg = gate_for(start_current);
        launch(16, 16, 8);
        wait_pulse(stage_level, where != "inject");
        budget += 2000;
        if (where == "inject")
            clocks(3);
        else begin
            @(negedge cmp_rst);
            if (where == "verify")
                clocks(2);
            else begin
                @(posedge p_cg);
                #1;
            end
        end
        check(stage == stage_level, $sformatf("stage %0d at the drop", stage));
        if (where == "inject")
            check(p_id === 1'b1, "p_id low at the drop");
        else if (where == "verify")
            check({p_id, p_bd, p_wp, p_cg, p_rd} === 5'd0 && test === 1'b1 && cmp_rst === 1'b0,
                  "not integrating at the drop");
        else
            check({p_id, p_bd, p_wp, p_cg, p_rd} === 5'b00011, "switches not stepping in at the drop");
        drop_supply(glitch);
        check(pulses[stage_level] == 1 && pulses[0] + pulses[1] + pulses[2] == 1,
              $sformatf("pulses %0d %0d %0d, expected one in the stage", pulses[0], pulses[1], pulses[2]));
        check_monitor();
    endtask

    // CASES
    string params;
    bit    reached;
    int    width, level, limit;
    real   current;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "seq_bench: +params=FILE missing");
        trim.load(params);
        rate_near = trim.rate_near;
        rate_fresh = trim.rate_fresh;
        rate_high = trim.rate_high;
        step_edge = trim.step_edge;
        trim.fg = trim.fg_fresh;
        clear_monitor();

        // POWER-UP
        // test_en low forces the outputs before any clock, and the phase register
        // empties under reset before test_en rises.
        #1;
        check(switches_off(), "test_en low does not force the controls before a clock");
        clocks(6);
        @(negedge clk) test_en = 1'b1;
        #1;
        check(outputs_known(), "an output unknown after six clocks of reset");
        check(switches_off() && status_clear(), "not idle after reset");
        @(negedge clk) rst_n = 1'b1;
        clocks(3);
        check(switches_off() && status_clear(), "not idle after rst_n is released");

        // NORMAL PROGRAM FROM A FRESH CELL
        begin_case("normal");
        width = fine_width(16);
        launch(16, width, 4);
        wait_end();
        check(done && !fail, $sformatf("ended with done %b fail %b", done, fail));
        check(stage == 2, $sformatf("stage %0d at DONE", stage));
        check(on_target(iout(), 16), $sformatf("IOUT off the target by %s", error_text(16)));
        check(count == pulses[2], $sformatf("count %0d against %0d fine pulses", count, pulses[2]));
        check(pulses[0] > 0 && pulses[1] > 0 && pulses[2] > 0,
              $sformatf("pulses %0d %0d %0d, expected some in every stage", pulses[0], pulses[1], pulses[2]));
        for (level = 0; level < 3; level++) begin
            check(seen_code[level] == stage_code(16, level),
                  $sformatf("%s DAC code %0d, expected %0d", stage_name(level), seen_code[level], stage_code(16, level)));
            check(seen_width[level] == stage_width(width, level),
                  $sformatf("%s width %0d cycles, expected %0d", stage_name(level), seen_width[level],
                            stage_width(width, level)));
        end
        check(switches_off(), "controls or test high after DONE");
        check_monitor();

        // CELL ALREADY ABOVE ITS TARGET
        begin_case("above");
        trim.fg = gate_for(1.1 * target(16));
        launch(16, 2, 1);
        wait_end();
        check(fail && !done, $sformatf("ended with done %b fail %b", done, fail));
        check(stage == 2 && count == 0, $sformatf("stage %0d count %0d, expected 2 and 0", stage, count));
        check(pulses[0] + pulses[1] + pulses[2] == 0 && entries == 0,
              $sformatf("%0d p_id pulses, %0d p_rd rises", pulses[0] + pulses[1] + pulses[2], entries));
        check(strobes[0] == 1 && strobes[1] == 1 && strobes[2] == 1,
              $sformatf("verifies %0d %0d %0d, expected one a stage", strobes[0], strobes[1], strobes[2]));
        check_monitor();

        // PULSE LIMIT OF EACH STAGE
        // The cell hardly moves and starts below the stage's own boundary.
        for (level = 0; level < 3; level++) begin
            begin_case($sformatf("limit_%s", stage_name(level)));
            set_rates(TINY_RATE, 0.0);
            case (level)
                0: current = 0.5 * target(stage_code(16, 0));
                1: current = $sqrt(target(stage_code(16, 0)) * target(stage_code(16, 1)));
                default: current = $sqrt(target(stage_code(16, 1)) * target(16));
            endcase
            trim.fg = gate_for(current);
            limit = stage_limit(level);
            launch(16, 1, 1);
            wait_end();
            check(fail && !done, $sformatf("ended with done %b fail %b", done, fail));
            check(stage == level, $sformatf("stage %0d at FAIL", stage));
            check(count == limit, $sformatf("count %0d, expected the limit %0d", count, limit));
            check(pulses[level] == limit, $sformatf("%0d p_id pulses in the stage, expected %0d", pulses[level], limit));
            check(pulses[0] + pulses[1] + pulses[2] == limit,
                  $sformatf("pulses %0d %0d %0d, expected none outside the stage", pulses[0], pulses[1], pulses[2]));
            check_monitor();
        end

        // STAGE SKIPS FROM 90% OF THE TARGET
        begin_case("skip");
        trim.fg = gate_for(0.9 * target(15));
        launch(15, fine_width(15), 1);
        wait_end();
        check(strobes[0] == 1 && strobes[1] == 1,
              $sformatf("coarse and medium verifies %0d %0d, expected one each", strobes[0], strobes[1]));
        check(pulses[0] == 0 && pulses[1] == 0,
              $sformatf("coarse and medium pulses %0d %0d, expected none", pulses[0], pulses[1]));
        check(done && !fail && stage == 2, $sformatf("ended with done %b fail %b stage %0d", done, fail, stage));
        check(pulses[2] > 0 && count == pulses[2], $sformatf("count %0d against %0d fine pulses", count, pulses[2]));
        check(on_target(iout(), 15), $sformatf("IOUT off the target by %s", error_text(15)));
        check_monitor();

        // MEDIUM OVERSHOOT
        // One medium pulse carries the cell from just below the medium code to 10%
        // above the target.
        begin_case("overshoot");
        current = 0.97 * target(stage_code(15, 1));
        trim.fg = gate_for(current);
        set_rates((trim.fg - gate_for(1.1 * target(15))) / stage_width(2, 1), 0.0);
        launch(15, 2, 1);
        wait_end();
        check(iout() > target(15), $sformatf("the medium pulse left the cell below its target (%s)", error_text(15)));
        check(pulses[0] == 0 && pulses[1] == 1 && pulses[2] == 0,
              $sformatf("pulses %0d %0d %0d, expected 0 1 0", pulses[0], pulses[1], pulses[2]));
        check(strobes[2] == 1, $sformatf("%0d fine verifies, expected one", strobes[2]));
        check(done && !fail, $sformatf("ended with done %b fail %b", done, fail));
        check(stage == 2 && count == 0, $sformatf("stage %0d count %0d, expected 2 and 0", stage, count));
        check_monitor();

        // WIDTHS AT THE LONGEST T_INJECT
        // The bench moves the cell across each boundary after the stage's first pulse.
        begin_case("widths");
        set_rates(TINY_RATE, 0.0);
        trim.fg = gate_for(0.5 * target(stage_code(16, 0)));
        launch(16, 255, 1);
        wait_pulse(0, 1'b1);
        trim.fg = gate_for($sqrt(target(stage_code(16, 0)) * target(stage_code(16, 1))));
        wait_pulse(1, 1'b1);
        trim.fg = gate_for($sqrt(target(stage_code(16, 1)) * target(16)));
        wait_pulse(2, 1'b1);
        trim.fg = gate_for(1.05 * target(16));
        wait_end();
        for (level = 0; level < 3; level++)
            check(seen_width[level] == stage_width(255, level),
                  $sformatf("%s width %0d cycles, expected %0d", stage_name(level), seen_width[level],
                            stage_width(255, level)));
        check(pulses[0] == 1 && pulses[1] == 1 && pulses[2] == 1,
              $sformatf("pulses %0d %0d %0d, expected one a stage", pulses[0], pulses[1], pulses[2]));
        check(done && !fail && stage == 2 && count == 1,
              $sformatf("ended with done %b fail %b stage %0d count %0d", done, fail, stage, count));
        check_monitor();

        // START DURING A RUN
        // A second START in a fine pulse and a third in a verify, each with another code.
        begin_case("start_ignored");
        trim.fg = gate_for(0.9 * target(16));
        width = fine_width(16);
        launch(16, width, 1);
        wait_pulse(2, 1'b0);
        limit = count;
        @(negedge clk) begin
            code = 5'd31;
            start = 1'b1;
        end
        clocks(3);
        @(negedge clk) start = 1'b0;
        clocks(2);
        check(stage == 2 && dac_code == 16 && test && count >= limit,
              $sformatf("START in a pulse changed the run: stage %0d dac_code %0d count %0d", stage, dac_code, count));
        budget += 300;
        while (!cmp_rst && !(done || fail)) @(posedge clk);
        @(negedge clk) begin
            code = 5'd3;
            start = 1'b1;
        end
        clocks(3);
        @(negedge clk) start = 1'b0;
        wait_end();
        check(done && !fail && stage == 2, $sformatf("ended with done %b fail %b stage %0d", done, fail, stage));
        check(strobes[0] == 1 && strobes[1] == 1, "a START restarted the ladder");
        check(on_target(iout(), 16), $sformatf("IOUT off the code 16 target by %s", error_text(16)));
        check_monitor();

        // RESET IN A FINE PULSE
        begin_case("reset_fine");
        trim.fg = gate_for(0.9 * target(16));
        width = fine_width(16);
        launch(16, width, 1);
        wait_pulse(2, 1'b0);
        reset_in_pulse(2, width / 2);
        launch(16, width, 1);
        wait_end();
        check(done && !fail && stage == 2, $sformatf("run after reset ended with done %b fail %b stage %0d",
                                                      done, fail, stage));
        check(on_target(iout(), 16), $sformatf("IOUT after the reset run off the target by %s", error_text(16)));
        check_monitor();

        // RESET IN A COARSE PULSE
        begin_case("reset_coarse");
        trim.fg = trim.fg_fresh;
        launch(16, 2, 1);
        wait_pulse(0, 1'b0);
        reset_in_pulse(0, stage_width(2, 0) / 2);
        check_monitor();

        // RESET HELD WITH THE CLOCK STOPPED
        // The injector drain must go back at once and stay back without a clock;
        // the other switches step out once the clock returns.
        begin_case("reset_no_clock");
        trim.fg = trim.fg_fresh;
        launch(16, 2, 1);
        wait_pulse(0, 1'b0);
        clocks(10);
        @(negedge clk);
        #100 clock_on = 1'b0;
        #200;
        watch = 1'b0;
        cut = 1'b1;
        rst_n = 1'b0;
        #1;
        check(p_id === 1'b0, "p_id high with rst_n asserted and the clock stopped");
        check(status_clear(), "status not cleared with rst_n asserted and the clock stopped");
        #(10 * PERIOD);
        check(p_id === 1'b0 && clk === 1'b0, "p_id back with rst_n held and the clock stopped");
        clock_on = 1'b1;
        clocks(8);
        check(switches_off() && status_clear() && outputs_known(), "not idle once the clock returns under rst_n");
        @(negedge clk) rst_n = 1'b1;
        clocks(3);
        cut = 1'b0;
        check_monitor();

        // TEST_EN LOW IN A PULSE WITH THE CLOCK STOPPED
        // The clock runs again before test_en returns.
        begin_case("test_en");
        trim.fg = trim.fg_fresh;
        launch(16, 2, 1);
        wait_pulse(0, 1'b0);
        clocks(10);
        drop_test_en();
        clock_on = 1'b1;
        clocks(8);
        check(switches_off(), "controls high with test_en low and the clock running");
        @(negedge clk) test_en = 1'b1;
        #1;
        check(switches_off(), "controls high as test_en returns");
        hold_abandoned(20);
        check(outputs_known(), "an output is unknown after test_en returned");
        check_monitor();

        // TEST_EN RETURNING BEFORE THE CLOCK
        // test_en goes low and high again with the clock stopped throughout.
        begin_case("test_en_no_clock");
        trim.fg = trim.fg_fresh;
        launch(16, 2, 1);
        wait_pulse(0, 1'b0);
        clocks(10);
        drop_test_en();
        test_en = 1'b1;
        #1;
        check(switches_off(), $sformatf("controls back high as test_en returns without a clock: %b",
                                        {p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test}));
        #(2 * PERIOD);
        clock_on = 1'b1;
        hold_abandoned(20);

        // Leave the sequencer idle for the next case whatever the last one did.
        watch = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        clocks(6);
        @(negedge clk) rst_n = 1'b1;
        clocks(3);

        // SUPPLY LOSS IN EACH STAGE
        for (level = 0; level < 3; level++) begin
            supply_case(level, "inject");
            supply_case(level, "verify");
            supply_case(level, "step_in");
        end
        supply_case(0, "inject", 1'b1);
        supply_case(2, "inject", 1'b1);

        // START WITH THE SUPPLY LOW
        begin_case("supply_start");
        trim.fg = gate_for(0.9 * target(16));
        @(negedge clk) supply_ok = 1'b0;
        clocks(3);
        launch(16, fine_width(16), 1);
        clocks(1);
        check(fail && !done && stage == 0 && count == 0,
              $sformatf("done %b fail %b stage %0d count %0d after START, expected FAIL", done, fail, stage, count));
        clocks(20);
        check(entries == 0 && test_rises == 0 && strobes[0] + strobes[1] + strobes[2] == 0,
              $sformatf("%0d p_rd rises, %0d test rises and %0d strobes after START", entries, test_rises,
                        strobes[0] + strobes[1] + strobes[2]));
        check(switches_off(), "controls high after START with the supply low");
        @(negedge clk) supply_ok = 1'b1;
        clocks(3);

        // SUPPLY LOW UNDER RESET, THEN BACK
        // rst_n is asserted in a coarse pulse, supply_ok falls and rst_n is released.
        // The reset run ends with neither done nor fail, START then fails, and once
        // supply_ok returns a normal run reaches DONE.
        begin_case("supply_reset");
        trim.fg = trim.fg_fresh;
        launch(16, 2, 1);
        wait_pulse(0, 1'b0);
        clocks(10);
        @(negedge clk);
        cut = 1'b1;
        rst_n = 1'b0;
        #1;
        check(p_id === 1'b0 && status_clear(), "rst_n did not clear the run at once");
        clocks(1);
        @(negedge clk) supply_ok = 1'b0;
        #1;
        check(switches_off(), "controls high 1 ns after the supply fell under rst_n");
        clocks(6);
        check(switches_off() && status_clear() && outputs_known(), "not idle under rst_n with the supply low");
        @(negedge clk) rst_n = 1'b1;
        clocks(5);
        check(switches_off() && status_clear(), "not idle after rst_n is released with the supply low");
        cut = 1'b0;
        limit = entries;
        launch(16, 2, 1);
        clocks(1);
        check(fail && !done && entries == limit, $sformatf("START with the supply low ended done %b fail %b",
                                                          done, fail));
        @(negedge clk) supply_ok = 1'b1;
        clocks(3);
        trim.fg = gate_for(0.9 * target(16));
        clear_monitor();
        width = fine_width(16);
        launch(16, width, 1);
        check(!fail, "FAIL still shown after a START with the supply back");
        wait_end();
        check(done && !fail && stage == 2, $sformatf("ended with done %b fail %b stage %0d", done, fail, stage));
        check(on_target(iout(), 16), $sformatf("IOUT off the target by %s", error_text(16)));
        check_monitor();

        // EVERY CODE FROM A FRESH CELL
        // A code whose every stage code is already below the fresh cell ends FAIL with
        // count 0. Any other code ends DONE on its target, or at a stage's limit,
        // which the bench reports as a note.
        for (int value = 0; value < 32; value++) begin
            begin_case("codes");
            trim.fg = trim.fg_fresh;
            current = read_at(trim.fg_fresh);
            width = fine_width(value);
            launch(value, width, 1);
            wait_end();
            if (flips(current, stage_code(value, 0)) && flips(current, stage_code(value, 1)) && flips(current, value))
                check(fail && !done && stage == 2 && count == 0 && pulses[0] + pulses[1] + pulses[2] == 0,
                      $sformatf("code %0d ended done %b fail %b stage %0d count %0d, expected FAIL with count 0",
                                value, done, fail, stage, count));
            else if (done && value == 0) begin
                // Code 0 is no trim target. The cell reaches the DAC's zero current in
                // coarse steps, so only the flip is held.
                check(stage == 2 && !fail && iout() >= (1.0 - ACCURACY) * target(0),
                      $sformatf("code 0 ended DONE at stage %0d below the DAC's zero current, %s",
                                stage, error_text(0)));
                $display("note codes: code 0 programmed to %.3g A against a zero-code DAC current of %.3g A",
                         iout(), target(0));
            end else if (done)
                check(stage == 2 && !fail && on_target(iout(), value),
                      $sformatf("code %0d ended DONE at stage %0d, IOUT off the target by %s",
                                value, stage, error_text(value)));
            else if (fail) begin
                level = stage;
                limit = stage_limit(level);
                reached = count == limit && pulses[level] == limit && !flips(read_at(trim.fg), stage_code(value, level));
                check(reached, $sformatf("code %0d ended FAIL at the %s stage with count %0d and %0d pulses, limit %0d",
                                         value, stage_name(level), count, pulses[level], limit));
                if (reached)
                    $display("note codes: code %0d stopped at the %s limit of %0d pulses (width %0d)",
                             value, stage_name(level), limit, width);
            end
            check_monitor();
        end

        finish_run();
    end

endmodule
