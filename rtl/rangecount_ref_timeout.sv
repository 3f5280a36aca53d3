module rangecount_ref_timeout #(
    // divided edges at the longest tap and N = 8, 34.8 ns each in the tt fit, so about 1 us
    parameter int LIMIT = 29
) (
    input  wire  div_clk,
    input  wire  ref_clk,
    input  wire  rst_n,
    input  wire  taken,
    output logic no_reference
);

    // reference edges as a Gray count, so two edges between divided edges still read as a change
    logic [1:0] ref_gray;
    logic       seen;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_gray <= '0;
            seen     <= 1'b0;
        end else begin
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
            seen     <= 1'b1;
        end
    end

    // divided-clock side, reset by rst_n alone because with no reference the synchronised reset
    // never releases
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic [1:0] seen_sync;
    logic [1:0] taken_sync;
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            gray_last  <= '0;
            seen_sync  <= '0;
            taken_sync <= '0;
        end else begin
            gray_meta  <= ref_gray;
            gray_sync  <= gray_meta;
            gray_last  <= gray_sync;
            seen_sync  <= {seen_sync[0], seen};
            taken_sync <= {taken_sync[0], taken};
        end
    end

    // The first reference edge clears the count at once, not through the synchroniser, so a
    // reference that starts just before the last divided edge cannot raise the error afterwards.
    // Once the edge is through, the count restarts at every change of the reference count until
    // the sequencer takes the DCO.
    logic       count_rst_n;
    logic [4:0] count;
    assign count_rst_n = rst_n & ~(seen & ~seen_sync[1]);

    always_ff @(posedge div_clk or negedge count_rst_n) begin
        if (!count_rst_n)
            count <= '0;
        else if (gray_sync != gray_last || taken_sync[1])
            count <= '0;
        else if (count != 5'(LIMIT))
            count <= count + 5'd1;
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            no_reference <= 1'b0;
        else if (count == 5'(LIMIT - 1) && gray_sync == gray_last && !taken_sync[1])
            no_reference <= 1'b1;
    end

endmodule
