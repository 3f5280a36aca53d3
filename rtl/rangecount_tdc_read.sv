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

    logic       lead_q;
    logic [6:0] cnt_q;
    logic [6:0] ph_q;

    // the hold register is read half a period away from the window in lock
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lead_q   <= 1'b0;
            cnt_q    <= '0;
            ph_q     <= '0;
            tdc_trim <= 1'b0;
        end else begin
            lead_q   <= tdc_lead;
            cnt_q    <= tdc_cnt;
            ph_q     <= tdc_ph;
            tdc_trim <= trim_request;
        end
    end

    // ring phase decode
    logic [3:0] ones;
    logic [3:0] stages;
    always_comb begin
        ones = '0;
        for (int j = 0; j < 7; j++)
            ones = ones + {3'b000, ph_q[j]};
        if (ph_q[0])
            stages = ones;
        else if (ph_q == 7'd0)
            stages = 4'd0;
        else
            stages = 4'd14 - ones;
    end

    assign window = 11'(cnt_q) * 11'd14 + 11'(stages);

    // mid-riser phase in half steps, folded into one reference period
    logic signed [12:0] raw;
    logic signed [12:0] period;
    always_comb begin
        raw    = 13'sd2 * $signed({2'b00, window}) + 13'sd1;
        period = $signed({2'b00, trim_count});
        if (!lead_q)
            raw = -raw;
        if (raw > period)
            phase = raw - 13'sd2 * period;
        else if (raw < -period)
            phase = raw + 13'sd2 * period;
        else
            phase = raw;
    end

endmodule
