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
    input  wire signed [9:0]  error,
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
    // on the rising edge, and its path of half a period only selects among finished sums.
    // Each term that a sum negates enters it complemented and needs a carry-in of one. The
    // carries of a sum depend on the coefficients alone, so their counts are registered with them.
    function automatic logic [3:0] carries(input logic [2:0] fast_negative, input logic [2:0] slow_negative,
                                           input logic in_slow, input logic in_change, input logic shown);
        logic [3:0] count;
        count = '0;
        for (int j = 0; j < 3; j++) begin
            count = count + 4'(in_slow ? !slow_negative[j] : !fast_negative[j]);
            if (shown)
                count = count + 4'(in_change || !in_slow ? !fast_negative[j] : !slow_negative[j]);
            else if (in_change)
                count = count + 4'(slow_negative[j]) + 4'(!fast_negative[j]);
        end
        return count;
    endfunction

    logic [2:0]     fast_signs;
    logic [2:0]     slow_signs;
    for (genvar j = 0; j < 3; j++) begin : signs
        assign fast_signs[j] = fast_terms[j][4];
        assign slow_signs[j] = slow_terms[j][4];
    end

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
    logic [3:0]     integrator_carries;
    logic [3:0]     output_carries;
    logic [3:0]     proportional_carries;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            preload_held      <= 1'b0;
            preload_code_held <= '0;
            update_held       <= 1'b0;
            slow_held         <= 1'b0;
            gear_held         <= 1'b0;
            fast_terms_held   <= '0;
            slow_terms_held   <= '0;
            step_codes_held   <= '0;
            integrator_carries   <= '0;
            output_carries       <= '0;
            proportional_carries <= '0;
        end else begin
            preload_held      <= preload;
            preload_code_held <= preload_code;
            update_held       <= update;
            slow_held         <= slow_gear;
            gear_held         <= gear_change;
            fast_terms_held   <= fast_terms;
            slow_terms_held   <= slow_terms;
            step_codes_held   <= step_codes;
            integrator_carries   <= carries(fast_signs, slow_signs, slow_gear, gear_change, 1'b0);
            output_carries       <= carries(fast_signs, slow_signs, slow_gear, gear_change, 1'b1);
            proportional_carries <= carries(fast_signs, slow_signs, slow_gear, 1'b0, 1'b0);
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

    // Each gain is a sum of three signed shifts of the error in 1/1024 code per half step; a
    // term is {used, negative, shift[3:0]}. In 2^-16 codes the proportional term is the gear's
    // sum shifted by 6, the integral step the fast sum shifted by 3 or the slow sum, and the
    // proportional term of the output the fast one in the cycle of the gear change, so the code
    // does not jump. At that change the integrator takes the difference of the two.
    localparam int TERM_WIDTH = 25;

    function automatic logic [TERM_WIDTH-1:0] shifted(input logic used, input logic [3:0] shift,
                                                      input logic signed [9:0] value);
        return used ? TERM_WIDTH'(value) << shift : '0;
    endfunction

    logic [2:0][TERM_WIDTH-1:0] fast_shifted;
    logic [2:0][TERM_WIDTH-1:0] slow_shifted;
    for (genvar j = 0; j < 3; j++) begin : term_values
        assign fast_shifted[j] = shifted(fast_terms_held[j][5], fast_terms_held[j][3:0], error);
        assign slow_shifted[j] = shifted(slow_terms_held[j][5], slow_terms_held[j][3:0], error);
    end

    // A term enters a sum as its shifted error, complemented where the term or the sum negates
    // it, and a carry-in completes the negation, so no negation precedes the sums.
    function automatic logic [WIDTH-1:0] row(input logic [TERM_WIDTH-1:0] value, input logic [2:0] shift,
                                             input logic flip);
        return (WIDTH'($signed(value)) << shift) ^ {WIDTH{flip}};
    endfunction

    logic [2:0][WIDTH-1:0] integral_rows;
    logic [2:0][WIDTH-1:0] shown_rows;
    logic [2:0][WIDTH-1:0] proportional_rows;
    logic [2:0][WIDTH-1:0] change_rows;
    logic [2:0][WIDTH-1:0] change_shown_rows;
    for (genvar j = 0; j < 3; j++) begin : term_rows
        logic fast_negative;
        logic slow_negative;
        assign fast_negative = fast_terms_held[j][4];
        assign slow_negative = slow_terms_held[j][4];

        assign integral_rows[j]     = slow_held ? row(slow_shifted[j], 3'd0, !slow_negative)
                                                : row(fast_shifted[j], 3'd3, !fast_negative);
        assign proportional_rows[j] = slow_held ? row(slow_shifted[j], 3'd6, !slow_negative)
                                                : row(fast_shifted[j], 3'd6, !fast_negative);
        assign shown_rows[j]        = gear_held || !slow_held ? row(fast_shifted[j], 3'd6, !fast_negative)
                                                              : row(slow_shifted[j], 3'd6, !slow_negative);
        assign change_rows[j]       = gear_held ? row(slow_shifted[j], 3'd6, slow_negative) : '0;
        assign change_shown_rows[j] = gear_held ? row(fast_shifted[j], 3'd6, !fast_negative) : '0;
    end

    // Candidate sums side by side, each one carry-save sum, for no tap step, a step down and a
    // step up. The step comes from the rising edge, half a period before, so it only selects
    // among finished sums.
    logic [WIDTH-1:0]      carried;
    logic [WIDTH-1:0]      step_size;
    logic [2:0][WIDTH-1:0] steps;
    logic [2:0][WIDTH-1:0] integrator_constants;
    logic [2:0][WIDTH-1:0] output_constants;
    always_comb begin
        carried   = WIDTH'(residue);
        step_size = {7'd0, step_codes_held, 16'd0};
        steps     = {~step_size, step_size, WIDTH'(0)};
        for (int v = 0; v < 3; v++) begin
            integrator_constants[v] = WIDTH'(integrator_carries) + WIDTH'(v == 2);
            output_constants[v]     = WIDTH'(output_carries) + WIDTH'(v == 2);
        end
    end

    logic [2:0][WIDTH-1:0] moved_integrator;
    logic [2:0][WIDTH-1:0] moved_output;
    logic [WIDTH-1:0]      floor_output;
    logic [WIDTH-1:0]      top_output;
    for (genvar v = 0; v < 3; v++) begin : candidate
        rangecount_sum #(.ROWS(12), .WIDTH(WIDTH)) integrator_sum (
            .rows ({integrator, steps[v], integrator_constants[v], integral_rows, change_rows, change_shown_rows}),
            .sum  (moved_integrator[v])
        );
        rangecount_sum #(.ROWS(10), .WIDTH(WIDTH)) output_sum (
            .rows ({integrator, steps[v], carried, output_constants[v], integral_rows, shown_rows}),
            .sum  (moved_output[v])
        );
    end

    rangecount_sum #(.ROWS(5), .WIDTH(WIDTH)) floor_sum (
        .rows ({carried, WIDTH'(proportional_carries), proportional_rows}),
        .sum  (floor_output)
    );
    rangecount_sum #(.ROWS(6), .WIDTH(WIDTH)) top_sum (
        .rows ({TOP, carried, WIDTH'(proportional_carries), proportional_rows}),
        .sum  (top_output)
    );

    // The integrator's range from the sign and the bits above it, then the code's own range.
    // First-order noise shaping of the fraction keeps the mean code unrounded.
    function automatic logic below_zero(input logic [WIDTH-1:0] value);
        return value[WIDTH-1];
    endfunction

    function automatic logic above_top(input logic [WIDTH-1:0] value);
        return !value[WIDTH-1] && |value[WIDTH-2:FRACTION+8];
    endfunction

    function automatic logic [7:0] saturated(input logic [WIDTH-1:0] value);
        if (below_zero(value))
            return 8'd0;
        if (above_top(value))
            return 8'd255;
        return value[FRACTION+7:FRACTION];
    endfunction

    logic [2:0][WIDTH-1:0] range_integrator;
    logic [2:0][WIDTH-1:0] range_output;
    logic [2:0][7:0]       range_code;
    logic [WIDTH-1:0]      next_integrator;
    logic [FRACTION-1:0]   output_value;
    logic [7:0]            filter_code;
    always_comb begin
        for (int v = 0; v < 3; v++) begin
            if (below_zero(moved_integrator[v])) begin
                range_integrator[v] = '0;
                range_output[v]     = floor_output;
                range_code[v]       = saturated(floor_output);
            end else if (above_top(moved_integrator[v])) begin
                range_integrator[v] = TOP;
                range_output[v]     = top_output;
                range_code[v]       = saturated(top_output);
            end else begin
                range_integrator[v] = moved_integrator[v];
                range_output[v]     = moved_output[v];
                range_code[v]       = saturated(moved_output[v]);
            end
        end

        if (down_held) begin
            next_integrator = range_integrator[1];
            output_value    = range_output[1][FRACTION-1:0];
            filter_code     = range_code[1];
        end else if (up_held) begin
            next_integrator = range_integrator[2];
            output_value    = range_output[2][FRACTION-1:0];
            filter_code     = range_code[2];
        end else begin
            next_integrator = range_integrator[0];
            output_value    = range_output[0][FRACTION-1:0];
            filter_code     = range_code[0];
        end
    end

    // the code taken by the retime register on the next falling edge
    always_comb begin
        if (preload_held)
            code = preload_code_held;
        else if (!update_held)
            code = fine;
        else
            code = filter_code;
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
                residue    <= output_value;
            end
        end
    end

    assign level = 8'(integrator >>> FRACTION);

endmodule
