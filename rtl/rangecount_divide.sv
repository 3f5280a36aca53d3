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

    // Restoring division that shifts the remainder left under a fixed denominator, so each
    // quotient bit is one compare and subtract with no barrel shift. The numerator's low bits
    // shift out of the quotient register as the quotient bits shift in, and its bits above the
    // quotient start the remainder.
    logic [15:0] remainder;
    logic [4:0]  bit_left;

    logic [15:0] next_remainder;
    logic [17:0] next_quotient;
    logic [4:0]  next_left;
    logic [16:0] shifted;
    logic        fits;

    always_comb begin
        shifted        = '0;
        fits           = 1'b0;
        next_remainder = remainder;
        next_quotient  = quotient;
        next_left      = bit_left;
        for (int i = 0; i < STEPS_PER_CLOCK; i++) begin
            if (next_left != 5'd0) begin
                shifted        = {next_remainder, next_quotient[QUOTIENT_BITS-1]};
                fits           = shifted >= {1'b0, denominator};
                next_remainder = fits ? 16'(shifted - {1'b0, denominator}) : shifted[15:0];
                next_quotient  = {next_quotient[QUOTIENT_BITS-2:0], fits};
                next_left      = next_left - 5'd1;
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
            remainder <= 16'(numerator[23:QUOTIENT_BITS]);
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
