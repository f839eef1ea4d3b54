// Real-number model of the floating-gate cell, its read path and the current comparator.
`timescale 1ns/1ps

module fgtrim_model (
    input  logic       p_id,
    input  logic       cmp_clk,
    input  logic       test,
    input  logic [4:0] dac_code,
    output logic       cmp_out
);

    localparam int  CURVE_POINTS = 2048;
    localparam real CYCLE_NS = 1000.0;        // tester clock
    localparam real FLOOR_A = 1e-18;          // current read as zero on a log scale

    // PARAMETERS FROM BLOCK SIMULATIONS
    real step_edge;                           // FG step of a pulse's switch edges, V
    real rate_near;                           // FG step a cycle of injection at fg_near, V
    real rate_fresh;                          // the same at fg_fresh, V
    real rate_high;                           // the same at fg_high, V
    real fg_high;                             // verify-state FG at the top of the range
    real fg_near;                             // verify-state FG of the rate measured near the target
    real fg_fresh;                            // verify-state FG with no stored charge
    real dac_zero;                            // DAC current at code 0, A
    real dac_bit [0:4];                       // DAC current each bit adds, A
    real cmp_offset;                          // read minus target current at which the latch flips, A
    real curve_fg [0:CURVE_POINTS-1];         // read curve, rising FG voltage
    real curve_sum [0:CURVE_POINTS-1];        // current into SUM in the verify state
    real curve_out [0:CURVE_POINTS-1];        // IOUT in mission mode
    int  curve_points = 0;

    // STATE
    real fg;                                  // FG voltage in the verify state, V
    real pulse_start;
    real i_sum, i_out, i_dac, i_read;

    // LOADING
    // One 'name value' pair a line; 'curve FG SUM OUT' lines give the read curve,
    // and lines from '#' are comments.
    task automatic load(input string path);
        int file, found;
        string key, comment;
        real a, b, c;
        logic [13:0] seen;

        seen = '0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            if (key.substr(0, 0) == "#") begin
                found = $fgets(comment, file);
            end else if (key == "curve") begin
                found = $fscanf(file, "%f %f %f", a, b, c);
                if (found != 3 || curve_points == CURVE_POINTS) $fatal(1, "model: bad curve line in %s", path);
                if (curve_points > 0 && a <= curve_fg[curve_points-1])
                    $fatal(1, "model: read curve not rising at %f V", a);
                curve_fg[curve_points]  = a;
                curve_sum[curve_points] = b;
                curve_out[curve_points] = c;
                curve_points++;
            end else begin
                found = $fscanf(file, "%f", a);
                if (found != 1) $fatal(1, "model: no value for %s in %s", key, path);
                if (key == "step_edge") begin step_edge = a; seen[0] = 1'b1; end
                else if (key == "rate_near") begin rate_near = a; seen[1] = 1'b1; end
                else if (key == "rate_fresh") begin rate_fresh = a; seen[2] = 1'b1; end
                else if (key == "fg_near") begin fg_near = a; seen[3] = 1'b1; end
                else if (key == "fg_fresh") begin fg_fresh = a; seen[4] = 1'b1; end
                else if (key == "cmp_offset") begin cmp_offset = a; seen[5] = 1'b1; end
                else if (key == "dac_zero") begin dac_zero = a; seen[6] = 1'b1; end
                else if (key == "dac_bit0") begin dac_bit[0] = a; seen[7] = 1'b1; end
                else if (key == "dac_bit1") begin dac_bit[1] = a; seen[8] = 1'b1; end
                else if (key == "dac_bit2") begin dac_bit[2] = a; seen[9] = 1'b1; end
                else if (key == "dac_bit3") begin dac_bit[3] = a; seen[10] = 1'b1; end
                else if (key == "dac_bit4") begin dac_bit[4] = a; seen[11] = 1'b1; end
                else if (key == "rate_high") begin rate_high = a; seen[12] = 1'b1; end
                else if (key == "fg_high") begin fg_high = a; seen[13] = 1'b1; end
                else $fatal(1, "model: unknown parameter %s in %s", key, path);
            end
        end
        $fclose(file);
        if (curve_points < 10) $fatal(1, "model: read curve of %0d points in %s", curve_points, path);
        if (seen != '1) $fatal(1, "model: parameters missing in %s (found %b)", path, seen);
    endtask

    // READ CURVE
    // Log-linear between points; the ends are held.
    function automatic real read_current(input real gate, input bit mission);
        int low, high, middle;
        real y0, y1, share;

        if (gate <= curve_fg[0]) return mission ? curve_out[0] : curve_sum[0];
        if (gate >= curve_fg[curve_points-1])
            return mission ? curve_out[curve_points-1] : curve_sum[curve_points-1];
        low = 0;
        high = curve_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve_fg[middle] <= gate) low = middle;
            else high = middle;
        end
        share = (gate - curve_fg[low]) / (curve_fg[high] - curve_fg[low]);
        y0 = $ln(((mission ? curve_out[low] : curve_sum[low]) > FLOOR_A) ?
                 (mission ? curve_out[low] : curve_sum[low]) : FLOOR_A);
        y1 = $ln(((mission ? curve_out[high] : curve_sum[high]) > FLOOR_A) ?
                 (mission ? curve_out[high] : curve_sum[high]) : FLOOR_A);
        return $exp(y0 + share * (y1 - y0));
    endfunction

    // TARGET DAC
    function automatic real dac_current(input logic [4:0] code);
        real total;
        total = dac_zero;
        for (int index = 0; index < 5; index++)
            if (code[index]) total += dac_bit[index];
        return total;
    endfunction

    // INJECTION RATE
    // The servo holds the FG at the same voltage below VPP whatever the charge,
    // so the rate moves only as the CG does; it is taken as linear in the FG
    // between the fresh cell, the target and the top of the range, where the
    // CG can reach the end of its swing. Past the top it is held.
    function automatic real injection_rate(input real gate);
        real rate;
        if (gate >= fg_near)
            rate = rate_near + (rate_fresh - rate_near) * (gate - fg_near) / (fg_fresh - fg_near);
        else if (gate > fg_high)
            rate = rate_near + (rate_high - rate_near) * (gate - fg_near) / (fg_high - fg_near);
        else
            rate = rate_high;
        return (rate > 0.0) ? rate : 0.0;
    endfunction

    // INJECTION
    // Each pulse lowers the FG by the edge step plus the rate times its width.
    initial cmp_out = 1'b0;

    always @(posedge p_id) pulse_start = $realtime;

    always @(negedge p_id)
        if (pulse_start > 0.0)
            fg = fg - step_edge - injection_rate(fg) * ($realtime - pulse_start) / CYCLE_NS;

    // READ PATH
    always @* begin
        i_sum  = read_current(fg, 1'b0);
        i_out  = read_current(fg, 1'b1);
        i_read = test ? i_sum : i_out;
        i_dac  = dac_current(dac_code);
    end

    // COMPARATOR
    // The latch decides on the strobe and holds until the next one.
    always @(posedge cmp_clk)
        cmp_out <= #50 (read_current(fg, 1'b0) - dac_current(dac_code) > cmp_offset);

endmodule
