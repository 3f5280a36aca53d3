module rangecount_loop_filter (
    input  wire         ref_clk,
    input  wire         rst_n,
    input  wire         preload,
    input  wire  [7:0]  preload_code,
    input  wire         update,
    input  wire         slow_gear,
    input  wire         gear_change,
    input  wire  [12:0] gain_fast,
    input  wire  [12:0] gain_slow,
    input  wire signed [12:0] phase,
    input  wire         step_down,
    input  wire         step_up,
    input  wire  [7:0]  step_codes,
    output logic [7:0]  code,
    output logic [7:0]  level
);

    // integrator in codes with 16 fractional bits
    localparam int FRACTION = 16;
    localparam logic signed [31:0] TOP = (32'sd256 <<< FRACTION) - 32'sd1;

    logic signed [31:0] integrator;
    logic signed [9:0]  error;
    logic signed [31:0] proportional_fast;
    logic signed [31:0] proportional_slow;
    logic signed [31:0] next_integrator;
    logic signed [31:0] output_value;
    logic [15:0]        residue;

    // phase error clamped to +/-255.5 steps
    always_comb begin
        if (phase > 13'sd511)
            error = 10'sd511;
        else if (phase < -13'sd511)
            error = -10'sd511;
        else
            error = 10'(phase);
    end

    assign proportional_fast = $signed({19'd0, gain_fast}) * 32'(error);
    assign proportional_slow = $signed({19'd0, gain_slow}) * 32'(error);

    // integral gain is 1/8 of the proportional gain in the fast gear and 1/64 in the slow gear
    logic signed [31:0] integral_step;
    logic signed [31:0] unlimited;
    logic               saturated;
    always_comb begin
        integral_step = slow_gear ? proportional_slow : proportional_fast <<< 3;

        // integration stops while the output is pinned, so a large start phase does not wind up
        unlimited = integrator - integral_step - ((slow_gear ? proportional_slow : proportional_fast) <<< 6);
        saturated = (unlimited < 32'sd0 && integral_step > 32'sd0) || (unlimited > TOP && integral_step < 32'sd0);
        next_integrator = saturated ? integrator : integrator - integral_step;

        // fold the proportional change into the integrator so the gear change is bumpless
        if (gear_change)
            next_integrator = next_integrator - ((proportional_fast - proportional_slow) <<< 6);

        if (step_down)
            next_integrator = next_integrator + ($signed({24'd0, step_codes}) <<< FRACTION);
        else if (step_up)
            next_integrator = next_integrator - ($signed({24'd0, step_codes}) <<< FRACTION);

        if (next_integrator < 32'sd0)
            next_integrator = 32'sd0;
        else if (next_integrator > TOP)
            next_integrator = TOP;

        // first-order noise shaping of the fraction, so the mean code is not rounded
        output_value = next_integrator
                     - ((slow_gear ? proportional_slow : proportional_fast) <<< 6)
                     + $signed({16'd0, residue});
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            code       <= '0;
            residue    <= '0;
        end else if (preload) begin
            integrator <= $signed({16'd0, preload_code, 8'd0}) <<< 8;
            code       <= preload_code;
            residue    <= 16'h8000;
        end else if (update) begin
            integrator <= next_integrator;
            residue    <= output_value[15:0];
            if (output_value < 32'sd0)
                code <= 8'd0;
            else if (output_value > TOP)
                code <= 8'd255;
            else
                code <= 8'(output_value >>> FRACTION);
        end
    end

    assign level = 8'(integrator >>> FRACTION);

endmodule
