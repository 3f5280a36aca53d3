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
    output logic signed [12:0] phase,
    output logic signed [9:0]  error
);

    // Decode and fold from the TDC's hold register, which settles within a few ns of the rising
    // reference edge, so that the falling edge takes the finished window and phase and the loop
    // filter after it has the whole period to the next falling edge.

    // ring phase decode, a table of the seven phase bits
    function automatic logic [3:0] ring_stages(input logic [6:0] bits);
        logic [3:0] ones;
        ones = '0;
        for (int j = 0; j < 7; j++)
            ones = ones + {3'b000, bits[j]};
        if (bits[0])
            return ones;
        if (bits == 7'd0)
            return 4'd0;
        return 4'd14 - ones;
    endfunction

    logic [3:0] stages;
    always_comb begin
        stages = '0;
        for (int code = 0; code < 128; code++)
            if (tdc_ph == 7'(code))
                stages = ring_stages(7'(code));
    end

    // The period is taken on the falling edge as its negative, so the fold has a whole period
    // from it.
    logic [12:0] period_negated;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            period_negated <= '0;
        else
            period_negated <= 13'(-$signed({2'b00, trim_count}));
    end

    // Mid-riser phase in half steps, folded into one reference period. With c steps counted and
    // a period P, the phase is 2c + 1, or 2c + 1 - 2P past P, and a lagging phase is its
    // negative, which is the complement of c or c - P with the low bit kept. The count, c - P and
    // 2c - P are formed side by side, each one carry-save sum of 14 times the cycle count
    // (16 times less twice, the negation a complement and a carry) and the stages.
    logic [11:0] cycles16;
    logic [11:0] cycles2;
    logic [10:0] counted_sum;
    logic [11:0] beyond_sum;
    logic [12:0] over_sum;
    always_comb begin
        cycles16 = {1'b0, tdc_cnt, 4'd0};
        cycles2  = {4'd0, tdc_cnt, 1'b0};
    end

    rangecount_sum #(.ROWS(4), .WIDTH(11)) counted_adder (
        .rows ({11'd1, 11'(stages), ~cycles2[10:0], cycles16[10:0]}),
        .sum  (counted_sum)
    );
    rangecount_sum #(.ROWS(5), .WIDTH(12)) beyond_adder (
        .rows ({period_negated[11:0], 12'd1, 12'(stages), ~cycles2, cycles16}),
        .sum  (beyond_sum)
    );
    rangecount_sum #(.ROWS(5), .WIDTH(13)) over_adder (
        .rows ({period_negated, 13'd1, {8'd0, stages, 1'b0}, ~{cycles2, 1'b0}, {cycles16, 1'b0}}),
        .sum  (over_sum)
    );

    // The error for the loop filter is clamped to +/-255.5 steps from the bits of each candidate,
    // so the clamp only selects.
    logic               over;
    logic [10:0]        counted;
    logic signed [11:0] magnitude;
    logic signed [12:0] folded;
    logic               high;
    logic               low;
    logic signed [9:0]  clamped;
    always_comb begin
        over      = $signed(over_sum) >= 0;
        counted   = counted_sum;
        magnitude = over ? beyond_sum : {1'b0, counted_sum};
        folded    = {tdc_lead ? magnitude : ~magnitude, 1'b1};
        high      = over ? !beyond_sum[11] && |beyond_sum[10:8] : |counted_sum[10:8];
        low       = over && beyond_sum[11] && !(&beyond_sum[10:8]);
        if (tdc_lead ? high : low)
            clamped = 10'sd511;
        else if (tdc_lead ? low : high)
            clamped = -10'sd511;
        else
            clamped = folded[9:0];
    end

    // the hold register is read half a period away from the window in lock
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window   <= '0;
            phase    <= '0;
            error    <= '0;
            tdc_trim <= 1'b0;
        end else begin
            window   <= counted;
            phase    <= folded;
            error    <= clamped;
            tdc_trim <= trim_request;
        end
    end

endmodule
