module rangecount_ref_timeout #(
    // divided edges at the longest tap and N = 8, 34.8 ns each in the tt fit, so about 1 us
    parameter int LIMIT = 29
) (
    input  wire  div_clk,
    input  wire  ref_clk,
    input  wire  rst_n,
    output logic no_reference
);

    // The first reference edge clears the count at once rather than through a synchroniser, so a
    // reference that starts just before the last divided edge cannot raise the error afterwards.
    logic seen;
    logic count_rst_n;
    logic [4:0] count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            seen <= 1'b0;
        else
            seen <= 1'b1;
    end
    assign count_rst_n = rst_n & ~seen;

    // rst_n is the only reset, because with no reference the synchronised reset never releases
    always_ff @(posedge div_clk or negedge count_rst_n) begin
        if (!count_rst_n)
            count <= '0;
        else if (count != 5'(LIMIT))
            count <= count + 5'd1;
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            no_reference <= 1'b0;
        else if (count == 5'(LIMIT - 1))
            no_reference <= 1'b1;
    end

endmodule
