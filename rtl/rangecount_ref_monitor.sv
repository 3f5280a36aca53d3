module rangecount_ref_monitor (
    input  wire  ref_clk,
    input  wire  div_clk,
    input  wire  rst_n,
    input  wire  dco_en,
    output logic reference_lost,
    output logic lost_seen
);

    logic [1:0] ref_gray;
    logic [1:0] gray_meta;
    logic [1:0] gray_sync;
    logic [1:0] gray_last;
    logic       missed;
    logic [1:0] ack_sync;
    logic [1:0] lost_sync;
    logic       ack;
    logic [1:0] warm;
    logic       div_rst_n;

    // the divided-clock side restarts with the DCO, and judges only once its synchroniser and
    // last sample hold reference counts taken on divided edges (three edges), so a DCO that
    // starts after a stop reads no stale count as a lost reference
    assign div_rst_n = rst_n & dco_en;

    // a Gray count rather than a toggle, so two reference edges between divided edges still read as a change
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= '0;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    // divided-clock domain
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            warm           <= '0;
            gray_meta      <= '0;
            gray_sync      <= '0;
            gray_last      <= '0;
            missed         <= 1'b0;
            reference_lost <= 1'b0;
            ack_sync       <= '0;
        end else begin
            gray_meta <= ref_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
            ack_sync  <= {ack_sync[0], ack};
            warm      <= warm == 2'd3 ? warm : warm + 2'd1;
            missed    <= warm == 2'd3 && gray_sync == gray_last;
            if (missed && gray_sync == gray_last)
                reference_lost <= 1'b1;
            else if (ack_sync[1])
                reference_lost <= 1'b0;
        end
    end

    // reference domain acknowledge, seen once the reference is back
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_sync <= '0;
            ack       <= 1'b0;
        end else begin
            lost_sync <= {lost_sync[0], reference_lost};
            ack       <= lost_sync[1];
        end
    end

    assign lost_seen = lost_sync[1] & ~ack;

endmodule
