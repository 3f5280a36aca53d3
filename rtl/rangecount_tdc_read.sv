module rangecount_tdc_read (
    input  wire         ref_clk,
    input  wire         rst_n,
    input  wire         trim_request,
    input  wire  [10:0] trim_count,
    input  wire         tdc_lead,
    input  wire  [6:0]  tdc_cnt,
    input  wire  [6:0]  tdc_ph,
    output logic        tdc_trim,
    output logic [10:0] window,
    output logic signed [12:0] phase
);

    // Decode and fold from the TDC's hold register, which settles within a few ns of the rising
    // reference edge, so that the falling edge takes the finished window and phase and the loop
    // filter after it has the whole period to the next falling edge.

    // ring phase decode
    logic [3:0] ones;
    logic [3:0] stages;
    always_comb begin
        ones = '0;
        for (int j = 0; j < 7; j++)
            ones = ones + {3'b000, tdc_ph[j]};
        if (tdc_ph[0])
            stages = ones;
        else if (tdc_ph == 7'd0)
            stages = 4'd0;
        else
            stages = 4'd14 - ones;
    end

    logic [10:0] counted;
    assign counted = 11'(tdc_cnt) * 11'd14 + 11'(stages);

    // mid-riser phase in half steps, folded into one reference period
    logic signed [12:0] raw;
    logic signed [12:0] period;
    logic signed [12:0] folded;
    always_comb begin
        raw    = 13'sd2 * $signed({2'b00, counted}) + 13'sd1;
        period = $signed({2'b00, trim_count});
        if (!tdc_lead)
            raw = -raw;
        if (raw > period)
            folded = raw - 13'sd2 * period;
        else if (raw < -period)
            folded = raw + 13'sd2 * period;
        else
            folded = raw;
    end

    // the hold register is read half a period away from the window in lock
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window   <= '0;
            phase    <= '0;
            tdc_trim <= 1'b0;
        end else begin
            window   <= counted;
            phase    <= folded;
            tdc_trim <= trim_request;
        end
    end

endmodule
