module rangecount_lock_detect (
    input  wire         ref_clk,
    input  wire         rst_n,
    input  wire         active,
    input  wire         clear,
    input  wire signed [12:0] phase,
    input  wire  [9:0]  loss_limit,
    input  wire  [9:0]  wrap_limit,
    input  wire  [2:0]  divided_edges,
    output logic        lock,
    output logic        slip
);

    logic [5:0] settled_cycles;
    logic [2:0] loss_cycles;
    logic [3:0] slip_cycles;
    logic [6:0] slip_edges;
    logic [6:0] slip_total;
    assign slip_total = slip_edges + 7'(divided_edges);

    logic [12:0] magnitude;
    assign magnitude = phase < 0 ? 13'(-phase) : 13'(phase);

    // a mid-riser reading of +/-1 half step is a zero count
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            settled_cycles <= '0;
            loss_cycles    <= '0;
            lock           <= 1'b0;
        end else if (clear || !active) begin
            settled_cycles <= '0;
            loss_cycles    <= '0;
            lock           <= 1'b0;
        end else begin
            if (magnitude == 13'd1) begin
                if (settled_cycles != 6'd32)
                    settled_cycles <= settled_cycles + 6'd1;
                if (settled_cycles == 6'd31)
                    lock <= 1'b1;
            end else begin
                settled_cycles <= '0;
            end

            if (magnitude > {3'b000, loss_limit}) begin
                loss_cycles <= loss_cycles == 3'd4 ? loss_cycles : loss_cycles + 3'd1;
                if (loss_cycles == 3'd3)
                    lock <= 1'b0;
            end else begin
                loss_cycles <= '0;
            end
        end
    end

    // A wrap of the folded phase is a reading past half the fold range on one side after one
    // past it on the other. Comparing against half the range keeps the path to a compare.
    logic ahead;
    logic behind;
    logic was_ahead;
    logic was_behind;
    logic wrapped;
    always_comb begin
        ahead   = phase > $signed({3'b000, wrap_limit});
        behind  = phase < -$signed({3'b000, wrap_limit});
        wrapped = (was_ahead && behind) || (was_behind && ahead);
    end

    // divided edges counted over 16 reference cycles
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            slip_cycles <= '0;
            slip_edges  <= '0;
            slip        <= 1'b0;
            was_ahead   <= 1'b0;
            was_behind  <= 1'b0;
        end else if (clear || !active) begin
            slip_cycles <= '0;
            slip_edges  <= '0;
            slip        <= 1'b0;
            was_ahead   <= 1'b0;
            was_behind  <= 1'b0;
        end else begin
            slip_cycles <= slip_cycles + 4'd1;
            was_ahead   <= ahead;
            was_behind  <= behind;
            if (slip_cycles == 4'd15) begin
                slip_edges <= '0;
                slip       <= wrapped || slip_total <= 7'd14 || slip_total >= 7'd18;
            end else begin
                slip_edges <= slip_total;
                slip       <= wrapped;
            end
        end
    end

endmodule
