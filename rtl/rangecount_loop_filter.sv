module rangecount_loop_filter (
    input  wire         ref_clk,
    input  wire         rst_n,
    input  wire         preload,
    input  wire  [7:0]  preload_code,
    input  wire         update,
    input  wire         slow_gear,
    input  wire         gear_change,
    input  wire  [2:0][5:0] fast_terms,
    input  wire  [2:0][5:0] slow_terms,
    input  wire signed [12:0] phase,
    input  wire         step_down,
    input  wire         step_up,
    input  wire  [7:0]  step_codes,
    output logic [7:0]  code,
    output logic [7:0]  fine,
    output logic [7:0]  level
);

    // integrator in codes with 16 fractional bits
    localparam int FRACTION = 16;
    localparam int WIDTH = 31;
    localparam logic signed [WIDTH-1:0] TOP = (WIDTH'(256) <<< FRACTION) - WIDTH'(1);

    logic signed [WIDTH-1:0] integrator;
    logic [15:0]             residue;

    // The update at a falling edge uses the phase read at the falling edge before and the
    // sequencer's controls of the cycle in between, as the retime register takes the code on
    // that same edge. Controls and coefficients are taken on the falling edge, so they have a
    // whole period. A tap step depends on the level of that same falling edge, so it is taken
    // on the rising edge, and its path of half a period enters the sums last.
    logic           preload_held;
    logic [7:0]     preload_code_held;
    logic           update_held;
    logic           slow_held;
    logic           gear_held;
    logic           down_held;
    logic           up_held;
    logic [2:0][5:0] fast_terms_held;
    logic [2:0][5:0] slow_terms_held;
    logic [7:0]     step_codes_held;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            preload_held      <= 1'b0;
            preload_code_held <= '0;
            update_held       <= 1'b0;
            slow_held         <= 1'b0;
            gear_held         <= 1'b0;
            fast_terms_held         <= '0;
            slow_terms_held   <= '0;
            step_codes_held   <= '0;
        end else begin
            preload_held      <= preload;
            preload_code_held <= preload_code;
            update_held       <= update;
            slow_held         <= slow_gear;
            gear_held         <= gear_change;
            fast_terms_held         <= fast_terms;
            slow_terms_held   <= slow_terms;
            step_codes_held   <= step_codes;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            down_held <= 1'b0;
            up_held   <= 1'b0;
        end else begin
            down_held <= step_down;
            up_held   <= step_up;
        end
    end

    // phase error clamped to +/-255.5 steps
    logic signed [9:0] error;
    logic signed [9:0] error_negated;
    always_comb begin
        if (phase > 13'sd511)
            error = 10'sd511;
        else if (phase < -13'sd511)
            error = -10'sd511;
        else
            error = 10'(phase);
        error_negated = -error;
    end

    // Each gain is a sum of three signed shifts of the error in 1/1024 code per half step; a
    // term is {used, negative, shift[3:0]}.
    localparam int TERM_WIDTH = 25;

    function automatic logic signed [TERM_WIDTH-1:0] shifted(input logic [5:0] term,
                                                             input logic signed [9:0] positive,
                                                             input logic signed [9:0] negative);
        logic signed [TERM_WIDTH-1:0] value;
        value = TERM_WIDTH'(term[4] ? negative : positive);
        return term[5] ? value <<< term[3:0] : '0;
    endfunction

    logic signed [WIDTH-1:0] fast_sum;
    logic signed [WIDTH-1:0] slow_sum;
    always_comb begin
        fast_sum = '0;
        slow_sum = '0;
        for (int j = 0; j < 3; j++) begin
            fast_sum = fast_sum + WIDTH'(shifted(fast_terms_held[j], error, error_negated));
            slow_sum = slow_sum + WIDTH'(shifted(slow_terms_held[j], error, error_negated));
        end
    end

    // Terms in 2^-16 codes: the proportional term, the integral step (Kp / 8 in the fast gear,
    // Kp / 64 in the slow one) and the proportional term of the output, which is the fast one
    // in the cycle of the gear change, so the code does not jump.
    logic signed [WIDTH-1:0] proportional;
    logic signed [WIDTH-1:0] integral_step;
    logic signed [WIDTH-1:0] shown;
    always_comb begin
        proportional  = (slow_held ? slow_sum : fast_sum) <<< 6;
        integral_step = slow_held ? slow_sum : fast_sum <<< 3;
        shown         = gear_held ? fast_sum <<< 6 : proportional;
    end

    // Candidate sums side by side, so that only compares and selects follow them. The
    // integrator keeps integrating while the output is pinned and stops only at its own range,
    // so a pinned code runs the level to a tap step.
    logic signed [WIDTH-1:0] carried;
    logic signed [WIDTH-1:0] moved_integrator;
    logic signed [WIDTH-1:0] moved_output;
    logic signed [WIDTH-1:0] floor_output;
    logic signed [WIDTH-1:0] top_output;
    always_comb begin
        carried          = $signed({15'd0, residue});
        moved_integrator = integrator - integral_step + proportional - shown;
        moved_output     = integrator - integral_step - shown + carried;
        floor_output     = carried - proportional;
        top_output       = TOP + carried - proportional;
    end

    // tap step, then the integrator's range
    logic signed [WIDTH-1:0] step;
    logic signed [WIDTH-1:0] stepped_integrator;
    logic signed [WIDTH-1:0] stepped_output;
    logic signed [WIDTH-1:0] next_integrator;
    logic signed [WIDTH-1:0] output_value;
    always_comb begin
        if (down_held)
            step = $signed({7'd0, step_codes_held, 16'd0});
        else if (up_held)
            step = -$signed({7'd0, step_codes_held, 16'd0});
        else
            step = '0;
        stepped_integrator = moved_integrator + step;
        stepped_output     = moved_output + step;

        // first-order noise shaping of the fraction, so the mean code is not rounded
        if (stepped_integrator < 0) begin
            next_integrator = '0;
            output_value    = floor_output;
        end else if (stepped_integrator > TOP) begin
            next_integrator = TOP;
            output_value    = top_output;
        end else begin
            next_integrator = stepped_integrator;
            output_value    = stepped_output;
        end
    end

    // the code taken by the retime register on the next falling edge
    always_comb begin
        if (preload_held)
            code = preload_code_held;
        else if (!update_held)
            code = fine;
        else if (output_value < 0)
            code = 8'd0;
        else if (output_value > TOP)
            code = 8'd255;
        else
            code = 8'(output_value >>> FRACTION);
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            residue    <= '0;
            fine       <= '0;
        end else begin
            fine <= code;
            if (preload_held) begin
                integrator <= $signed({15'd0, preload_code_held, 8'd0}) <<< 8;
                residue    <= 16'h8000;
            end else if (update_held) begin
                integrator <= next_integrator;
                residue    <= output_value[15:0];
            end
        end
    end

    assign level = 8'(integrator >>> FRACTION);

endmodule
