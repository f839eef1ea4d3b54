`timescale 1ns/1ps

module seq_smoke_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b1;
    logic       start = 1'b0;
    logic [4:0] code = 5'd16;
    logic [7:0] t_inject = 8'd3;
    logic [7:0] t_verify = 8'd4;
    logic       cmp_out;

    logic       done, fail, test;
    logic [7:0] count;
    logic [4:0] dac_code;
    logic       p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk;

    integer passed = 0;
    integer failed = 0;
    integer pulses = 0;
    integer target = 0;

    fgtrim_seq dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // CELL STAND-IN
    // The read current reaches the target once enough pulses were injected.
    always @(posedge p_id) pulses = pulses + 1;
    assign cmp_out = (pulses >= target);

    task automatic check(input string name, input logic ok);
        if (ok) begin
            passed = passed + 1;
            $display("pass  %s", name);
        end else begin
            failed = failed + 1;
            $display("FAIL  %s at %0t", name, $time);
        end
    endtask

    task automatic clocks(input integer n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        clocks(4);
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_stop(input integer limit);
        integer n;
        n = 0;
        while (!(done || fail) && n < limit) begin
            @(posedge clk);
            n = n + 1;
        end
        #1;
    endtask

    function automatic logic outputs_known();
        return (^{done, fail, count, dac_code, p_rd, p_cg, p_wp, p_bd,
                  p_id, cmp_rst, cmp_clk, test}) !== 1'bx;
    endfunction

    function automatic logic switches_off();
        return {p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test} == 8'd0;
    endfunction

    // WATCHDOG
    // A missing edge would leave a fork waiting, so the run is bounded.
    initial begin
        #20ms;
        failed = failed + 1;
        $display("FAIL  watchdog at %0t", $time);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    real t_rd, t_cg, t_wp, t_bd, t_id, t_id_off, t_bd_off, t_wp_off, t_cg_off, t_rd_off;
    real t_rst_on, t_rst_off, t_strobe_on, t_strobe_off;

    initial begin
        // POWER-UP
        test_en = 1'b0;
        #1;
        check("test_en low forces mission mode before any clock", switches_off());
        test_en = 1'b1;
        clocks(6);
        check("outputs known within 6 clocks of reset", outputs_known());
        check("idle after reset", switches_off() && !done && !fail && count == 0);
        @(negedge clk) rst_n = 1'b1;
        clocks(2);

        // FIRST VERIFY ALREADY ABOVE TARGET
        pulses = 0;
        target = 0;
        pulse_start();
        wait_stop(200);
        check("first verify stops with fail", fail && !done && count == 0);
        check("no pulse before the first verify", pulses == 0);
        check("mission mode after stop", switches_off());

        // DONE AFTER FIVE PULSES, WITH PULSE TIMING
        pulses = 0;
        target = 5;
        code = 5'd21;
        fork
            pulse_start();
            begin
                @(posedge cmp_rst) t_rst_on = $realtime;
                @(negedge cmp_rst) t_rst_off = $realtime;
                @(posedge cmp_clk) t_strobe_on = $realtime;
                @(negedge cmp_clk) t_strobe_off = $realtime;
            end
            begin
                @(posedge p_rd) t_rd = $realtime;
                @(posedge p_cg) t_cg = $realtime;
                @(posedge p_wp) t_wp = $realtime;
                @(posedge p_bd) t_bd = $realtime;
                @(posedge p_id) t_id = $realtime;
                @(negedge p_id) t_id_off = $realtime;
                @(negedge p_bd) t_bd_off = $realtime;
                @(negedge p_wp) t_wp_off = $realtime;
                @(negedge p_cg) t_cg_off = $realtime;
                @(negedge p_rd) t_rd_off = $realtime;
            end
        join
        check("dac_code follows the loaded code", dac_code == 5'd21 && test);
        check("cmp_rst high 4 cycles", t_rst_off - t_rst_on == 4 * PERIOD);
        check("integrate t_verify cycles", t_strobe_on - t_rst_off == 4 * PERIOD);
        check("strobe 1 cycle", t_strobe_off - t_strobe_on == PERIOD);
        check("step in one clock per pair",
              t_cg - t_rd == PERIOD && t_wp - t_cg == PERIOD && t_bd - t_wp == PERIOD);
        check("two servo clocks before p_id", t_id - t_bd == 2 * PERIOD);
        check("p_id held t_inject cycles", t_id_off - t_id == 3 * PERIOD);
        check("step out in reverse order",
              t_bd_off - t_id_off == PERIOD && t_wp_off - t_bd_off == PERIOD &&
              t_cg_off - t_wp_off == PERIOD && t_rd_off - t_cg_off == PERIOD);
        wait_stop(2000);
        check("done after 5 pulses", done && !fail && count == 5 && pulses == 5);
        check("mission mode after done", switches_off());

        // FAIL AFTER 255 PULSES, START IGNORED DURING THE RUN
        pulses = 0;
        target = 1000;
        pulse_start();
        clocks(100);
        pulse_start();
        check("START during a run is ignored", count > 1 && test);
        wait_stop(20000);
        check("fail after 255 pulses", fail && !done && count == 255 && pulses == 255);

        // RESET DURING INJECTION
        pulses = 0;
        pulse_start();
        @(posedge p_id);
        clocks(1);
        @(negedge clk) rst_n = 1'b0;
        fork
            begin
                @(negedge p_id) t_id_off = $realtime;
                @(negedge p_bd) t_bd_off = $realtime;
                @(negedge p_wp) t_wp_off = $realtime;
                @(negedge p_cg) t_cg_off = $realtime;
                @(negedge p_rd) t_rd_off = $realtime;
            end
        join
        check("reset leaves the program state in reverse order",
              t_bd_off - t_id_off == PERIOD && t_wp_off - t_bd_off == PERIOD &&
              t_cg_off - t_wp_off == PERIOD && t_rd_off - t_cg_off == PERIOD);
        check("reset clears done, fail and count", !done && !fail && count == 0);
        check("outputs known after reset", outputs_known() && switches_off());
        @(negedge clk) rst_n = 1'b1;
        clocks(2);

        // TEST_EN LOW WITHOUT A CLOCK
        pulses = 0;
        pulse_start();
        @(posedge p_id);
        #100 clock_on = 1'b0;
        #100 test_en = 1'b0;
        #1;
        check("test_en low forces the outputs with the clock stopped", switches_off());
        #1000 clock_on = 1'b1;
        clocks(8);
        test_en = 1'b1;
        #1;
        check("switches stay off when test_en returns", switches_off());
        check("abandoned run ends idle", !done && !fail);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
