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
    always_comb begin
        queue            = '0;
        queue[ROWS-1:0]  = rows;
        for (int k = 0; k < ROWS - 2; k++) begin
            queue[ROWS + 2 * k]     = queue[3 * k] ^ queue[3 * k + 1] ^ queue[3 * k + 2];
            queue[ROWS + 2 * k + 1] = (queue[3 * k] & queue[3 * k + 1] | queue[3 * k] & queue[3 * k + 2]
                                     | queue[3 * k + 1] & queue[3 * k + 2]) << 1;
        end
        sum = queue[SLOTS - 2] + queue[SLOTS - 1];
    end

endmodule
