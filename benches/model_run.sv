// One programming run of the sequencer RTL around the real-number model.
`timescale 1ns/1ps

module model_run;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       start = 1'b0;
    logic [4:0] code;
    logic [7:0] t_inject;
    logic [7:0] t_verify;
    logic       cmp_out;
    logic       supply_ok = 1'b1;
    logic       done, fail, test;
    logic [1:0] stage;
    logic [7:0] count;
    logic [4:0] dac_code;
    logic       p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk;

    fgtrim_seq seq (.*);
    fgtrim_model trim (.p_id, .cmp_clk, .test, .dac_code, .cmp_out);

    always #(PERIOD / 2) clk = ~clk;

    string params;
    int    value, max_cycles;
    real   fg_start, rate_scale, target, t_start, t_end;
    int    pulses [0:2];
    real   end_ratio [0:1];
    real   read_now, read_before;
    logic [1:0] last_stage;
    logic       start_seen = 1'b0;

    // READ CURRENT AT EACH STROBE
    // +trace=FILE writes time, stage, IOUT and the DAC current of every strobe.
    int trace = 0;
    string trace_path;

    always @(posedge cmp_clk) begin
        read_before = read_now;
        read_now = trim.read_current(trim.fg, 1'b1);
        if (trace != 0)
            $fdisplay(trace, "%.6f %0d %.6e %.6e", ($realtime - t_start) * 1e-6, stage, read_now,
                      trim.dac_current(dac_code));
    end

    // STAGE BOOKKEEPING
    // A stage's end is judged against the next stage's DAC current.
    always @(posedge p_id) pulses[stage] = pulses[stage] + 1;

    always @(stage)
        if (start_seen && stage > last_stage) begin
            #1;
            end_ratio[last_stage] = trim.read_current(trim.fg, 1'b0) / trim.dac_current(dac_code);
            last_stage = stage;
        end

    initial begin
        pulses = '{0, 0, 0};
        end_ratio = '{0.0, 0.0};
        last_stage = 2'd0;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "model_run: +params=FILE missing");
        if (!$value$plusargs("code=%d", value)) $fatal(1, "model_run: +code missing");
        code = 5'(value);
        if (!$value$plusargs("t_inject=%d", value)) $fatal(1, "model_run: +t_inject missing");
        t_inject = 8'(value);
        if (!$value$plusargs("t_verify=%d", value)) $fatal(1, "model_run: +t_verify missing");
        t_verify = 8'(value);
        if (!$value$plusargs("target=%f", target)) $fatal(1, "model_run: +target missing");
        if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 2_000_000;
        if (!$value$plusargs("rate_scale=%f", rate_scale)) rate_scale = 1.0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "model_run: cannot write %s", trace_path);
            $fdisplay(trace, "# time_ms stage iout_a dac_a");
        end

        trim.load(params);
        trim.rate_near  = rate_scale * trim.rate_near;
        trim.rate_fresh = rate_scale * trim.rate_fresh;
        trim.rate_high  = rate_scale * trim.rate_high;
        trim.step_edge  = rate_scale * trim.step_edge;
        if (!$value$plusargs("fg=%f", fg_start)) fg_start = trim.fg_fresh;
        trim.fg = fg_start;

        // RESET, TEST MODE, START
        repeat (6) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk) test_en = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk) start = 1'b1;
        start_seen = 1'b1;
        t_start = $realtime;
        repeat (2) @(posedge clk);
        @(negedge clk) start = 1'b0;

        // RUN
        value = 0;
        while (!(done || fail) && value < max_cycles) begin
            @(posedge clk);
            value++;
        end
        t_end = $realtime;
        if (!(done || fail)) $fatal(1, "model_run: no DONE or FAIL within %0d cycles", max_cycles);

        // MISSION MODE
        repeat (8) @(posedge clk);
        @(negedge clk) test_en = 1'b0;
        #(10 * PERIOD);

        $display("done = %0d", done);
        $display("fail = %0d", fail);
        $display("stage = %0d", stage);
        $display("count = %0d", count);
        $display("pulses_coarse = %0d", pulses[0]);
        $display("pulses_medium = %0d", pulses[1]);
        $display("pulses_fine = %0d", pulses[2]);
        $display("pulses = %0d", pulses[0] + pulses[1] + pulses[2]);
        $display("coarse_end_ratio = %.6f", end_ratio[0]);
        $display("medium_end_ratio = %.6f", end_ratio[1]);
        $display("iout_na = %.6f", 1e9 * trim.i_out);
        $display("error_pct = %.6f", 100.0 * (trim.i_out / target - 1.0));
        $display("last_step_pct = %.6f", 100.0 * (read_now - read_before) / target);
        $display("fg_v = %.6f", trim.fg);
        $display("time_ms = %.6f", (t_end - t_start) * 1e-6);
        if (trace != 0) $fclose(trace);
        $finish;
    end

endmodule
