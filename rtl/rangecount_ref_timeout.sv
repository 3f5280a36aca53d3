module rangecount_ref_timeout #(
    // divided edges at the longest tap and N = 8, 34.8 ns each in the tt fit, so about 1 us
    parameter int LIMIT = 29
) (
    input  wire  div_clk,
    input  wire  rst_n,
    input  wire  started,
    output logic no_reference
);

    logic [1:0] handed_over;
    logic [4:0] count;

    // rst_n is the only reset, because with no reference the synchronised reset never releases
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            handed_over  <= '0;
            count        <= '0;
            no_reference <= 1'b0;
        end else begin
            handed_over <= {handed_over[0], started};
            if (!handed_over[1] && !no_reference) begin
                count <= count + 5'd1;
                if (count == 5'(LIMIT - 1))
                    no_reference <= 1'b1;
            end
        end
    end

endmodule
