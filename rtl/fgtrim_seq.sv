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
    input  logic       supply_ok,
    output logic       done,
    output logic       fail,
    output logic [1:0] stage,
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

    // STAGE LADDER
    // Each stage stops at its first flip. The widths and DAC codes are set so
    // that a fast cell's largest step cannot carry it past the next stage's
    // code. The coarse stage stops at a quarter of the code, because at low
    // currents, where gm/I is highest, one coarse pulse of a fast cell can more
    // than double the read current.
    localparam logic [1:0] COARSE = 2'd0;
    localparam logic [1:0] MEDIUM = 2'd1;
    localparam logic [1:0] FINE   = 2'd2;
    localparam int COARSE_SHIFT = 6;          // t_inject << 6, to code >> 2
    localparam int MEDIUM_SHIFT = 3;          // t_inject << 3, to 7/8 of the code
    localparam logic [7:0] COARSE_LIMIT = 8'd255;
    localparam logic [7:0] MEDIUM_LIMIT = 8'd255;
    localparam logic [7:0] FINE_LIMIT   = 8'd255;

    logic [2:0]  state;
    logic [15:0] timer;
    logic [7:0]  inject_cycles;
    logic [7:0]  verify_cycles;
    logic [4:0]  target_code;
    logic        pulsed;         // a pulse was injected since START
    logic [4:0] phase;         // {id, bd, wp, cg, rd}, thermometer
    logic       reset_q;
    logic       strobe_q;
    logic       test_q;
    logic [2:0] start_sync;
    logic       start_edge;
    logic [1:0] supply_sync;
    logic       supply_clear_n;
    logic       supply_good;
    logic       supply_hold;
    logic       phase_clear_n;
    logic [4:0] medium_code;
    logic [7:0] stage_limit;
    logic [15:0] stage_width;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       run_n;
    logic [2:0]  state_next;
    logic [15:0] timer_next;
    logic [7:0]  inject_cycles_next, verify_cycles_next, count_next;
    logic [4:0]  target_code_next, dac_code_next;
    logic [1:0]  stage_next;
    logic        pulsed_next, done_next, fail_next, reset_q_next, strobe_q_next, test_q_next;

    // RESET SYNCHRONIZER
    // rst_n clears the sequence and the status outputs at once, without a clock,
    // and is released on a clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // SUPPLY SYNCHRONIZER
    // supply_ok low clears it at once, so a dip shorter than a clock is still
    // seen, and it is released two clocks after supply_ok returns. Reset holds
    // it low, so no run can start on the monitor's power-up value.
    assign supply_clear_n = reset_n & supply_ok;

    always_ff @(posedge clk or negedge supply_clear_n) begin
        if (!supply_clear_n)
            supply_sync <= 2'b00;
        else
            supply_sync <= {supply_sync[0], 1'b1};
    end

    assign supply_good = supply_sync[1];

    // START SYNCHRONIZER
    // Reset to ones so that a START held high through reset is not taken as an edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            start_sync <= 3'b111;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // STAGE CODES, LIMITS AND WIDTHS
    assign medium_code = 5'((7 * 8'(target_code)) >> 3);

    always_comb begin
        case (stage)
            COARSE: begin
                stage_limit = COARSE_LIMIT;
                stage_width = 16'(inject_cycles) << COARSE_SHIFT;
            end
            MEDIUM: begin
                stage_limit = MEDIUM_LIMIT;
                stage_width = 16'(inject_cycles) << MEDIUM_SHIFT;
            end
            default: begin
                stage_limit = FINE_LIMIT;
                stage_width = 16'(inject_cycles);
            end
        endcase
    end

    // PHASE SWITCHES
    // The switch controls are a shift register that fills from p_rd and empties
    // from p_id. Reset and every state but STEP_IN and INJECT shift it right, so
    // any content (X at power-up too) leaves the program state in reverse order
    // within five clocks. test_en low forces the outputs through their gates and
    // clears the register at once, so they stay in the mission state when
    // test_en returns, with or without a clock. A lost supply does the same
    // at once: supply_ok low clears the register as test_en does, under reset
    // too, because VDDL_LOST has already forced the analog core into the
    // mission state and must not release it into a program state.
    assign phase_clear_n = test_en & supply_ok;

    always_ff @(posedge clk or negedge phase_clear_n) begin
        if (!phase_clear_n)
            phase <= 5'd0;
        else if (!reset_n)
            phase <= phase >> 1;
        else if (!supply_good)
            phase <= 5'd0;
        else if (state == STEP_IN) begin
            if (timer == 16'd0 || !phase[3])
                phase <= {phase[3:0], 1'b1};
        end else if (state != INJECT || timer <= 16'd1) begin
            phase <= phase >> 1;
        end
    end

    // SEQUENCE
    always_comb begin
        state_next = state;
        timer_next = timer;
        inject_cycles_next = inject_cycles;
        verify_cycles_next = verify_cycles;
        target_code_next = target_code;
        dac_code_next = dac_code;
        stage_next = stage;
        pulsed_next = pulsed;
        count_next = count;
        done_next = done;
        fail_next = fail;
        reset_q_next = reset_q;
        strobe_q_next = strobe_q;
        test_q_next = test_q;

        case (state)
            // START with the supply low fails at once, before any pulse
            IDLE: begin
                if (start_edge && phase == 5'd0) begin
                    if (supply_good) begin
                        target_code_next = code;
                        dac_code_next = code >> 2;
                        inject_cycles_next = t_inject;
                        verify_cycles_next = t_verify;
                        stage_next = COARSE;
                        pulsed_next = 1'b0;
                        count_next = 8'd0;
                        done_next = 1'b0;
                        fail_next = 1'b0;
                        test_q_next = 1'b1;
                        reset_q_next = 1'b1;
                        timer_next = 16'd3;
                        state_next = CMP_RESET;
                    end else begin
                        stage_next = COARSE;
                        count_next = 8'd0;
                        done_next = 1'b0;
                        fail_next = 1'b1;
                    end
                end
            end

            CMP_RESET: begin
                if (timer == 16'd0) begin
                    reset_q_next = 1'b0;
                    timer_next = 16'(verify_cycles);
                    state_next = INTEGRATE;
                end else begin
                    timer_next = timer - 16'd1;
                end
            end

            // durations of 0 and 1 both give one cycle
            INTEGRATE: begin
                if (timer <= 16'd1) begin
                    strobe_q_next = 1'b1;
                    state_next = STROBE;
                end else begin
                    timer_next = timer - 16'd1;
                end
            end

            // The latch is read on the edge that clears cmp_clk. It only resets
            // after the clock-to-output delay, so the decision is still held.
            // A flip ends the stage. A coarse or medium stage that flips at
            // its first verify is skipped; the fine stage can only end the
            // run, with FAIL if nothing was injected since START because the
            // cell cannot be lowered.
            STROBE: begin
                strobe_q_next = 1'b0;
                if (cmp_out && stage != FINE) begin
                    stage_next = stage + 2'd1;
                    dac_code_next = (stage == COARSE) ? medium_code : target_code;
                    count_next = 8'd0;
                    reset_q_next = 1'b1;
                    timer_next = 16'd3;
                    state_next = CMP_RESET;
                end else if (cmp_out) begin
                    if (pulsed)
                        done_next = 1'b1;
                    else
                        fail_next = 1'b1;
                    test_q_next = 1'b0;
                    state_next = IDLE;
                end else if (count == stage_limit) begin
                    fail_next = 1'b1;
                    test_q_next = 1'b0;
                    state_next = IDLE;
                end else begin
                    timer_next = 16'd5;
                    state_next = STEP_IN;
                end
            end

            // p_bd is held two clocks for the servo before p_id
            STEP_IN: begin
                if (timer == 16'd0) begin
                    timer_next = stage_width;
                    state_next = INJECT;
                end else begin
                    timer_next = timer - 16'd1;
                end
            end

            INJECT: begin
                pulsed_next = 1'b1;
                if (timer <= 16'd1)
                    state_next = STEP_OUT;
                else
                    timer_next = timer - 16'd1;
            end

            STEP_OUT: begin
                if (!phase[1]) begin
                    count_next = count + 8'd1;
                    reset_q_next = 1'b1;
                    timer_next = 16'd3;
                    state_next = CMP_RESET;
                end
            end

            default: state_next = IDLE;
        endcase

        // SUPPLY LOSS
        // A run ends in FAIL and keeps its stage and count for the tester.
        if (state != IDLE && !supply_good) begin
            state_next = IDLE;
            done_next = 1'b0;
            fail_next = 1'b1;
            reset_q_next = 1'b0;
            strobe_q_next = 1'b0;
            test_q_next = 1'b0;
        end
    end

    // RUN CONTROL
    // Reset and test_en low stop a run at once; an abandoned run ends with
    // neither done nor fail.
    assign run_n = reset_n & test_en;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state    <= IDLE;
            reset_q  <= 1'b0;
            strobe_q <= 1'b0;
            test_q   <= 1'b0;
        end else begin
            state    <= state_next;
            reset_q  <= reset_q_next;
            strobe_q <= strobe_q_next;
            test_q   <= test_q_next;
        end
    end

    // RUN DATA AND STATUS
    // Held while test_en is low.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            timer         <= 16'd0;
            inject_cycles <= 8'd0;
            verify_cycles <= 8'd0;
            target_code   <= 5'd0;
            dac_code      <= 5'd0;
            stage         <= COARSE;
            pulsed        <= 1'b0;
            count         <= 8'd0;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (test_en) begin
            timer         <= timer_next;
            inject_cycles <= inject_cycles_next;
            verify_cycles <= verify_cycles_next;
            target_code   <= target_code_next;
            dac_code      <= dac_code_next;
            stage         <= stage_next;
            pulsed        <= pulsed_next;
            count         <= count_next;
            done          <= done_next;
            fail          <= fail_next;
        end
    end

    // MISSION MODE FORCING
    // Plain AND gates so that test_en low puts every switch in the verify state
    // and the mirror on IOUT at once, even with no tester clock at power-up.
    // Reset also takes the injector drain back at once, the first step out,
    // so a reset held with the clock stopped cannot leave the cell injecting.
    // Under reset supply_good is low as well, and the switches step out in order
    // unless supply_ok falls, which clears the phase register at once.
    assign supply_hold = supply_good | ~reset_n;

    assign p_rd    = test_en & supply_hold & phase[0];
    assign p_cg    = test_en & supply_hold & phase[1];
    assign p_wp    = test_en & supply_hold & phase[2];
    assign p_bd    = test_en & supply_hold & phase[3];
    assign p_id    = test_en & reset_n & supply_good & phase[4];
    assign cmp_rst = test_en & supply_hold & reset_q;
    assign cmp_clk = test_en & supply_hold & strobe_q;
    assign test    = test_en & supply_hold & test_q;

endmodule
