// Reset test of the sequencer from an all-X power-up.
`timescale 1ns/1ps

module seq_reset;

    localparam real PERIOD = 1000.0;
    localparam int  BITS = 25;
    localparam logic [BITS-1:0] EVERY = {BITS{1'b1}};
    localparam logic [BITS-1:0] SWITCHES = 25'h00000F8;   // p_rd to p_id
    localparam logic [BITS-1:0] STATUS = EVERY & ~SWITCHES;

    // SEQUENCERS
    // One for each case, so that every case starts from its own power-up. Nothing
    // has an initial value, and the data inputs are never driven. supply_ok is
    // among them, since the VDDA monitor is not settled while the logic powers up.
    logic [3:0]       clk;
    logic [3:0]       clock_on;
    logic [3:0]       rst_n;
    logic [3:0]       test_en;
    logic             start;
    logic [4:0]       code;
    logic [7:0]       t_inject;
    logic [7:0]       t_verify;
    logic             cmp_out;
    logic             supply_ok;
    wire [3:0][BITS-1:0] outputs;

    for (genvar index = 0; index < 4; index++) begin : unit
        wire       done, fail, p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test;
        wire [1:0] stage;
        wire [7:0] count;
        wire [4:0] dac_code;

        fgtrim_seq seq (
            .clk(clk[index]), .rst_n(rst_n[index]), .test_en(test_en[index]),
            .start, .code, .t_inject, .t_verify, .cmp_out, .supply_ok,
            .done, .fail, .stage, .count, .dac_code,
            .p_rd, .p_cg, .p_wp, .p_bd, .p_id, .cmp_rst, .cmp_clk, .test
        );

        assign outputs[index] = {done, fail, stage, count, dac_code,
                                 p_rd, p_cg, p_wp, p_bd, p_id, cmp_rst, cmp_clk, test};

        always #(PERIOD / 2) if (clock_on[index] === 1'b1) clk[index] = ~clk[index];
    end

    // UNKNOWN BITS
    function automatic int unknown_bits(input logic [BITS-1:0] value, input logic [BITS-1:0] mask);
        int total;
        total = 0;
        for (int index = 0; index < BITS; index++)
            if (mask[index] === 1'b1 && (value[index] === 1'bx || value[index] === 1'bz))
                total++;
        return total;
    endfunction

    function automatic string bit_name(input int index);
        if (index == 24) return "done";
        if (index == 23) return "fail";
        if (index >= 21) return $sformatf("stage[%0d]", index - 21);
        if (index >= 13) return $sformatf("count[%0d]", index - 13);
        if (index >= 8) return $sformatf("dac_code[%0d]", index - 8);
        case (index)
            7: return "p_rd";
            6: return "p_cg";
            5: return "p_wp";
            4: return "p_bd";
            3: return "p_id";
            2: return "cmp_rst";
            1: return "cmp_clk";
            default: return "test";
        endcase
    endfunction

    int unknown_outputs;

    task automatic check_point(input int unit_index, input string label, input logic [BITS-1:0] mask);
        logic [BITS-1:0] value;
        int    found;
        string names;
        value = outputs[unit_index];
        found = unknown_bits(value, mask);
        unknown_outputs += found;
        if (found > 0) begin
            names = "";
            for (int index = BITS - 1; index >= 0; index--)
                if (mask[index] === 1'b1 && (value[index] === 1'bx || value[index] === 1'bz))
                    names = {names, " ", bit_name(index)};
            $display("unknown %s:%s", label, names);
        end
    endtask

    logic [BITS-1:0] probe;

    initial begin
        // COUNTER CHECK
        probe = {3'b101, 1'bx, 6'b011010, 1'bz, 5'b10011, 1'bx, 8'b01101001};
        if (unknown_bits(probe, EVERY) != 3 || unknown_bits(probe, 25'd0) != 0 ||
            unknown_bits(25'h1A5_C3F0, EVERY) != 0 || unknown_bits({BITS{1'bx}}, EVERY) != BITS ||
            unknown_bits({BITS{1'bz}}, SWITCHES) != 5)
            $fatal(1, "seq_reset: the unknown-bit count fails on known vectors");
        unknown_outputs = 0;

        // CLOCK RUNNING, TEST_EN HIGH
        // The clock runs on the unknown state before rst_n is asserted.
        test_en[0] = 1'b1;
        clk[0] = 1'b0;
        clock_on[0] = 1'b1;
        #(3 * PERIOD + 250);
        rst_n[0] = 1'b0;
        #1 check_point(0, "running_enabled at once", STATUS);
        #(5 * PERIOD) check_point(0, "running_enabled after five clocks", EVERY);

        // CLOCK RUNNING, TEST_EN LOW
        test_en[1] = 1'b0;
        clk[1] = 1'b0;
        clock_on[1] = 1'b1;
        #(3 * PERIOD + 250);
        rst_n[1] = 1'b0;
        #1 check_point(1, "running_disabled at once", EVERY);
        #(5 * PERIOD) check_point(1, "running_disabled after five clocks", EVERY);

        // CLOCK STOPPED, TEST_EN LOW
        // clk is never driven, so the sequencer sees no edge at all.
        test_en[2] = 1'b0;
        #(3 * PERIOD);
        rst_n[2] = 1'b0;
        #1 check_point(2, "stopped_disabled at once", EVERY);
        #(5 * PERIOD) check_point(2, "stopped_disabled held", EVERY);

        // CLOCK STOPPED, TEST_EN HIGH
        // The switch controls need clocks to step out, so the clock starts with
        // rst_n still low.
        test_en[3] = 1'b1;
        #(3 * PERIOD);
        rst_n[3] = 1'b0;
        #1 check_point(3, "stopped_enabled at once", STATUS);
        #(3 * PERIOD) check_point(3, "stopped_enabled held", STATUS);
        clk[3] = 1'b0;
        clock_on[3] = 1'b1;
        #(5 * PERIOD) check_point(3, "stopped_enabled after five clocks", EVERY);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
