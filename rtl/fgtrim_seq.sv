// Program and verify sequencer for the floating-gate current trim.
`timescale 1ns/1ps

module fgtrim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic [4:0] code,
    input  logic [7:0] t_inject,
    input  logic [7:0] t_verify,
    input  logic       cmp_out,
    output logic       done,
    output logic       fail,
    output logic [7:0] count,
    output logic [4:0] dac_code,
    output logic       p_rd,
    output logic       p_cg,
    output logic       p_wp,
    output logic       p_bd,
    output logic       p_id,
    output logic       cmp_rst,
    output logic       cmp_clk,
    output logic       test
);

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] CMP_RESET = 3'd1;
    localparam logic [2:0] INTEGRATE = 3'd2;
    localparam logic [2:0] STROBE    = 3'd3;
    localparam logic [2:0] STEP_IN   = 3'd4;
    localparam logic [2:0] INJECT    = 3'd5;
    localparam logic [2:0] STEP_OUT  = 3'd6;

    logic [2:0] state;
    logic [7:0] timer;
    logic [7:0] inject_cycles;
    logic [7:0] verify_cycles;
    logic [4:0] phase;         // {id, bd, wp, cg, rd}, thermometer
    logic       reset_q;
    logic       strobe_q;
    logic       test_q;
    logic [2:0] start_sync;
    logic       start_edge;
    logic       running;

    // START SYNCHRONIZER
    // Reset to ones so that a START held high through reset is not taken as an edge.
    always_ff @(posedge clk) begin
        if (!rst_n)
            start_sync <= 3'b111;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];
    assign running    = (state != IDLE);

    // PHASE SWITCHES
    // The switch controls are a shift register that fills from p_rd and empties
    // from p_id. Reset, test_en low and every state but STEP_IN and INJECT shift
    // it right, so any content (X at power-up too) leaves the program state in
    // reverse order within five clocks.
    always_ff @(posedge clk) begin
        if (!rst_n || !test_en)
            phase <= phase >> 1;
        else if (state == STEP_IN) begin
            if (timer == 8'd0 || !phase[3])
                phase <= {phase[3:0], 1'b1};
        end else if (state != INJECT || timer <= 8'd1) begin
            phase <= phase >> 1;
        end
    end

    // SEQUENCE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= 8'd0;
            inject_cycles <= 8'd0;
            verify_cycles <= 8'd0;
            dac_code      <= 5'd0;
            count         <= 8'd0;
            done          <= 1'b0;
            fail          <= 1'b0;
            reset_q       <= 1'b0;
            strobe_q      <= 1'b0;
            test_q        <= 1'b0;
        end else if (!test_en) begin
            // abandoned run ends with neither done nor fail
            if (running) begin
                state    <= IDLE;
                reset_q  <= 1'b0;
                strobe_q <= 1'b0;
                test_q   <= 1'b0;
            end
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge && phase == 5'd0) begin
                        dac_code      <= code;
                        inject_cycles <= t_inject;
                        verify_cycles <= t_verify;
                        count         <= 8'd0;
                        done          <= 1'b0;
                        fail          <= 1'b0;
                        test_q        <= 1'b1;
                        reset_q       <= 1'b1;
                        timer         <= 8'd3;
                        state         <= CMP_RESET;
                    end
                end

                CMP_RESET: begin
                    if (timer == 8'd0) begin
                        reset_q <= 1'b0;
                        timer   <= verify_cycles;
                        state   <= INTEGRATE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                // durations of 0 and 1 both give one cycle
                INTEGRATE: begin
                    if (timer <= 8'd1) begin
                        strobe_q <= 1'b1;
                        state    <= STROBE;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                // The latch is read on the edge that clears cmp_clk. It only resets
                // after the clock-to-output delay, so the decision is still held.
                STROBE: begin
                    strobe_q <= 1'b0;
                    if (cmp_out) begin
                        if (count == 8'd0)
                            fail <= 1'b1;
                        else
                            done <= 1'b1;
                        test_q <= 1'b0;
                        state  <= IDLE;
                    end else if (count == 8'd255) begin
                        fail   <= 1'b1;
                        test_q <= 1'b0;
                        state  <= IDLE;
                    end else begin
                        timer <= 8'd5;
                        state <= STEP_IN;
                    end
                end

                // p_bd is held two clocks for the servo before p_id
                STEP_IN: begin
                    if (timer == 8'd0) begin
                        timer <= inject_cycles;
                        state <= INJECT;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                INJECT: begin
                    if (timer <= 8'd1)
                        state <= STEP_OUT;
                    else
                        timer <= timer - 8'd1;
                end

                STEP_OUT: begin
                    if (!phase[1]) begin
                        count   <= count + 8'd1;
                        reset_q <= 1'b1;
                        timer   <= 8'd3;
                        state   <= CMP_RESET;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // MISSION MODE FORCING
    // Plain AND gates so that test_en low puts every switch in the verify state
    // and the mirror on IOUT at once, even with no tester clock at power-up.
    assign p_rd    = test_en & phase[0];
    assign p_cg    = test_en & phase[1];
    assign p_wp    = test_en & phase[2];
    assign p_bd    = test_en & phase[3];
    assign p_id    = test_en & phase[4];
    assign cmp_rst = test_en & reset_q;
    assign cmp_clk = test_en & strobe_q;
    assign test    = test_en & test_q;

endmodule
