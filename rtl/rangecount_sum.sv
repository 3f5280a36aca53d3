module rangecount_sum #(
    parameter int ROWS  = 3,
    parameter int WIDTH = 31
) (
    input  wire  [ROWS-1:0][WIDTH-1:0] rows,
    output logic [WIDTH-1:0]           sum
);

    // Three rows at a time from the front of the queue become a sum row and a carry row at its
    // back, a carry-save tree with a single carry-propagate adder at the end.
    localparam int SLOTS = 3 * ROWS - 4;

    logic [SLOTS-1:0][WIDTH-1:0] queue;
    logic [WIDTH-1:0]            first;
    logic [WIDTH-1:0]            second;
    logic [WIDTH-1:0]            generate_bits;
    logic [WIDTH-1:0]            propagate_bits;
    always_comb begin
        queue            = '0;
        queue[ROWS-1:0]  = rows;
        for (int k = 0; k < ROWS - 2; k++) begin
            queue[ROWS + 2 * k]     = queue[3 * k] ^ queue[3 * k + 1] ^ queue[3 * k + 2];
            queue[ROWS + 2 * k + 1] = (queue[3 * k] & queue[3 * k + 1] | queue[3 * k] & queue[3 * k + 2]
                                     | queue[3 * k + 1] & queue[3 * k + 2]) << 1;
        end
        first  = queue[SLOTS - 2];
        second = queue[SLOTS - 1];

        // Kogge-Stone carries, written out so that synthesis keeps the adder's depth
        generate_bits  = first & second;
        propagate_bits = first ^ second;
        for (int span = 1; span < WIDTH; span = span * 2)
            for (int i = WIDTH - 1; i >= span; i--) begin
                generate_bits[i]  = generate_bits[i] | propagate_bits[i] & generate_bits[i - span];
                propagate_bits[i] = propagate_bits[i] & propagate_bits[i - span];
            end
        sum = first ^ second ^ {generate_bits[WIDTH-2:0], 1'b0};
    end

endmodule
