module rangecount_divide #(
    parameter int STEPS_PER_CLOCK = 2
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

    // Restoring division in base 4 that shifts the remainder left under a fixed denominator, so
    // each pair of quotient bits is three compares side by side against one, two and three times
    // the denominator, with no barrel shift. The numerator's low bits shift out of the quotient
    // register as the quotient bits shift in, and its bits above the quotient start the
    // remainder.
    logic [15:0] remainder;
    logic [17:0] triple;
    logic [4:0]  bit_left;

    logic [15:0] next_remainder;
    logic [17:0] next_quotient;
    logic [4:0]  next_left;
    logic [17:0] shifted;
    logic [17:0] double;

    always_comb begin
        shifted        = '0;
        double         = {1'b0, denominator, 1'b0};
        next_remainder = remainder;
        next_quotient  = quotient;
        next_left      = bit_left;
        for (int i = 0; i < STEPS_PER_CLOCK; i++) begin
            if (next_left != 5'd0) begin
                shifted = {next_remainder, next_quotient[QUOTIENT_BITS-1:QUOTIENT_BITS-2]};
                if (shifted >= triple) begin
                    next_remainder = 16'(shifted - triple);
                    next_quotient  = {next_quotient[QUOTIENT_BITS-3:0], 2'd3};
                end else if (shifted >= double) begin
                    next_remainder = 16'(shifted - double);
                    next_quotient  = {next_quotient[QUOTIENT_BITS-3:0], 2'd2};
                end else if (shifted >= 18'(denominator)) begin
                    next_remainder = 16'(shifted - 18'(denominator));
                    next_quotient  = {next_quotient[QUOTIENT_BITS-3:0], 2'd1};
                end else begin
                    next_remainder = shifted[15:0];
                    next_quotient  = {next_quotient[QUOTIENT_BITS-3:0], 2'd0};
                end
                next_left = next_left - 5'd2;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            triple    <= '0;
            quotient  <= '0;
            bit_left  <= '0;
            busy      <= 1'b0;
        end else if (start) begin
            remainder <= 16'(numerator[23:QUOTIENT_BITS]);
            triple    <= 18'(denominator) * 18'd3;
            quotient  <= numerator[QUOTIENT_BITS-1:0];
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
