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

    // Every value the fold needs is a sign or a sum of the form 14 n + K + stages, with n the
    // cycle count and K a constant of the period registered on the falling edge. The part
    // 14 n + K is formed, with and without 16 added, while the stage table settles, and the stages
    // then add into its low four bits and select the upper bits by the carry.
    typedef logic signed [12:0] offset_t;
    typedef logic [7:0][3:0]    lowers_t;
    typedef struct packed {
        offset_t    beyond;
        logic [8:0] beyond_past;
        offset_t    half;
        logic [8:0] half_past;
    } offsets_t;

    // low four bits of 14 n + K for each value of the count's low three bits
    function automatic lowers_t nibble_lowers(input logic [3:0] lower);
        lowers_t lowers;
        for (int j = 0; j < 8; j++)
            lowers[j] = 4'(14 * j + lower);
        return lowers;
    endfunction

    // past offsets are K + 16 without the low four bits, which equal those of K
    function automatic offsets_t period_offsets(input logic [10:0] period);
        offset_t negated;
        offset_t half;
        offsets_t result;
        negated = -offset_t'({2'b00, period});
        half    = -offset_t'((12'(period) + 12'd1) >> 1);
        result.beyond      = negated;
        result.beyond_past = 9'((negated + 13'sd16) >>> 4);
        result.half        = half;
        result.half_past   = 9'((half + 13'sd16) >>> 4);
        return result;
    endfunction

    // the low bits are kept apart from the offsets, since Icarus rejects an index into a member
    offsets_t next_offsets;
    offsets_t offsets;
    lowers_t  beyond_lowers;
    lowers_t  half_lowers;
    always_comb
        next_offsets = period_offsets(trim_count);

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            offsets       <= period_offsets(11'd0);
            beyond_lowers <= nibble_lowers(4'd0);
            half_lowers   <= nibble_lowers(4'd0);
        end else begin
            offsets       <= next_offsets;
            beyond_lowers <= nibble_lowers(next_offsets.beyond[3:0]);
            half_lowers   <= nibble_lowers(next_offsets.half[3:0]);
        end
    end

    // fourteen times the cycle count, a table
    logic [10:0] cycles14;
    always_comb begin
        cycles14 = '0;
        for (int code = 0; code < 128; code++)
            if (tdc_cnt == 7'(code))
                cycles14 = 11'(14 * code);
    end

    // Kogge-Stone sum, the OR of the bits as propagate
    function automatic logic [12:0] quick_sum(input logic [12:0] first, input logic [12:0] second);
        logic [12:0] generate_bits;
        logic [12:0] propagate_bits;
        generate_bits  = first & second;
        propagate_bits = first | second;
        for (int span = 1; span < 13; span = span * 2)
            for (int i = 12; i >= span; i--) begin
                generate_bits[i]  = generate_bits[i] | propagate_bits[i] & generate_bits[i - span];
                propagate_bits[i] = propagate_bits[i] & propagate_bits[i - span];
            end
        return (first ^ {generate_bits[11:0], 1'b0}) ^ second;
    endfunction

    // upper bits of 14 n + K, K given as its upper bits and low four bits
    function automatic logic [8:0] early(input logic [10:0] cycles, input logic [8:0] upper,
                                        input logic [3:0] lower);
        return 9'(quick_sum(13'(cycles), {upper, lower}) >> 4);
    endfunction

    // The carry is a table, and the upper bits are chosen by gates rather than a multiplexer,
    // to keep synthesis from moving the select ahead of the early sums.
    function automatic logic nibble_carry(input logic [3:0] lower, input logic [3:0] stage_count);
        logic carry;
        carry = 1'b0;
        for (int code = 0; code < 256; code++)
            if ({lower, stage_count} == 8'(code))
                carry = (code >> 4) + (code & 15) > 15;
        return carry;
    endfunction

    function automatic offset_t late(input logic [8:0] base, input logic [8:0] past,
                                     input logic [3:0] lower, input logic [3:0] stage_count);
        logic [8:0] carry;
        carry = {9{nibble_carry(lower, stage_count)}};
        return {past & carry | base & ~carry, 4'(lower + stage_count)};
    endfunction

    logic [3:0]         count_lower;
    logic [3:0]         beyond_lower;
    logic [3:0]         half_lower;
    logic [10:0]        counted;
    logic signed [11:0] beyond;
    logic               over;
    always_comb begin
        count_lower  = cycles14[3:0];
        beyond_lower = beyond_lowers[tdc_cnt[2:0]];
        half_lower   = half_lowers[tdc_cnt[2:0]];
        counted      = 11'(late(9'(cycles14[10:4]), 9'(cycles14[10:4]) + 9'd1, count_lower, stages));
        beyond       = 12'(late(early(cycles14, offsets.beyond[12:4], offsets.beyond[3:0]),
                                early(cycles14, offsets.beyond_past, offsets.beyond[3:0]),
                                beyond_lower, stages));
        over         = late(early(cycles14, offsets.half[12:4], offsets.half[3:0]),
                            early(cycles14, offsets.half_past, offsets.half[3:0]),
                            half_lower, stages) >= 13'sd0;
    end

    // Mid-riser phase in half steps, folded into one reference period P. The phase is 2c + 1, or
    // 2c + 1 - 2P once c reaches half of P, and a lagging phase is its negative, which is the
    // complement of c or c - P with the low bit kept. The error for the loop filter is clamped to
    // +/-255.5 steps.
    logic signed [11:0] magnitude;
    logic signed [12:0] folded;
    logic               high;
    logic               low;
    logic signed [9:0]  clamped;
    always_comb begin
        magnitude = over ? beyond : {1'b0, counted};
        folded    = {tdc_lead ? magnitude : ~magnitude, 1'b1};
        high      = over ? !beyond[11] && |beyond[10:8] : |counted[10:8];
        low       = over && beyond[11] && !(&beyond[10:8]);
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
