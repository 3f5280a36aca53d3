module rangecount_divide #(
    parameter int STEPS_PER_CLOCK = 3
) (
    input  wire         ref_clk,
    input  wire         rst_n,
    input  wire         start,
    input  wire  [23:0] numerator,
    input  wire  [15:0] denominator,
    output logic        busy,
    output logic [17:0] quotient
);

    localparam int QUOTIENT_BITS = 18;

    logic [23:0] remainder;
    logic [4:0]  bit_left;

    logic [23:0] next_remainder;
    logic [17:0] next_quotient;
    logic [4:0]  next_left;

    // restoring division, several quotient bits a clock
    always_comb begin
        next_remainder = remainder;
        next_quotient  = quotient;
        next_left      = bit_left;
        for (int i = 0; i < STEPS_PER_CLOCK; i++) begin
            if (next_left != 5'd0) begin
                next_left = next_left - 5'd1;
                if ((next_remainder >> next_left) >= 24'(denominator)) begin
                    next_remainder = next_remainder - (24'(denominator) << next_left);
                    next_quotient[next_left] = 1'b1;
                end
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            bit_left  <= '0;
            busy      <= 1'b0;
        end else if (start) begin
            remainder <= numerator;
            quotient  <= '0;
            bit_left  <= 5'(QUOTIENT_BITS);
            busy      <= 1'b1;
        end else if (busy) begin
            remainder <= next_remainder;
            quotient  <= next_quotient;
            bit_left  <= next_left;
            busy      <= next_left != 5'd0;
        end
    end

endmodule
