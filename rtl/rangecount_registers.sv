module rangecount_registers #(
    parameter logic [7:0]  RHO_DEFAULT  = 8'd41,
    parameter logic [7:0]  HEAD_DEFAULT = 8'd74,
    parameter logic [10:0] TRIM_DEFAULT = 11'd667
) (
    input  wire         ref_clk,
    input  wire         rst_n,
    input  wire  [3:0]  reg_addr,
    input  wire  [7:0]  reg_wdata,
    input  wire         reg_wr,
    output logic [7:0]  reg_rdata,

    output logic        restore,
    output logic        restore_slow,
    output logic        recalibrate,
    output logic [7:0]  restore_tap,
    output logic [7:0]  restore_fine,
    output logic [7:0]  restore_gain,
    output logic [7:0]  rho,
    output logic [7:0]  head,
    output logic [10:0] trim_count,

    input  wire         trim_load,
    input  wire  [10:0] window,

    input  wire  [7:0]  tap,
    input  wire  [7:0]  fine,
    input  wire  [7:0]  gain,
    input  wire  [3:0]  state,
    input  wire         lock,
    input  wire         cal_err,
    input  wire         reference_lost,
    input  wire         slow_gear,
    input  wire  [7:0]  cause,
    input  wire signed [12:0] phase,
    input  wire  [7:0]  step_codes,
    input  wire  [2:0]  windows,
    input  wire  [7:0]  seed
);

    localparam logic [3:0] CTRL     = 4'h0;
    localparam logic [3:0] TAP      = 4'h1;
    localparam logic [3:0] FINE     = 4'h2;
    localparam logic [3:0] GAIN     = 4'h3;
    localparam logic [3:0] RHO      = 4'h4;
    localparam logic [3:0] HEAD     = 4'h5;
    localparam logic [3:0] STATUS   = 4'h6;
    localparam logic [3:0] CAUSE    = 4'h7;
    localparam logic [3:0] TRIM_LO  = 4'h8;
    localparam logic [3:0] TRIM_HI  = 4'h9;
    localparam logic [3:0] PHASE    = 4'hA;
    localparam logic [3:0] STEP     = 4'hB;
    localparam logic [3:0] WINDOWS  = 4'hC;
    localparam logic [3:0] SEED     = 4'hD;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            restore      <= 1'b0;
            restore_slow <= 1'b0;
            recalibrate  <= 1'b0;
            restore_tap  <= '0;
            restore_fine <= '0;
            restore_gain <= '0;
            rho          <= RHO_DEFAULT;
            head         <= HEAD_DEFAULT;
            trim_count   <= TRIM_DEFAULT;
        end else begin
            // bit 1 with bit 0 starts tracking in the slow gear, bit 1 alone recalibrates
            restore      <= reg_wr && reg_addr == CTRL && reg_wdata[0];
            restore_slow <= reg_wr && reg_addr == CTRL && reg_wdata[0] && reg_wdata[1];
            recalibrate  <= reg_wr && reg_addr == CTRL && reg_wdata[1] && !reg_wdata[0];
            if (reg_wr) begin
                case (reg_addr)
                    TAP:     restore_tap  <= reg_wdata;
                    FINE:    restore_fine <= reg_wdata;
                    GAIN:    restore_gain <= reg_wdata;
                    RHO:     rho          <= reg_wdata;
                    HEAD:    head         <= reg_wdata;
                    TRIM_LO: trim_count[7:0]  <= reg_wdata;
                    TRIM_HI: trim_count[10:8] <= reg_wdata[2:0];
                    default: ;
                endcase
            end

            // a trim measurement overrides a write in the same cycle
            if (trim_load)
                trim_count <= window;
        end
    end

    logic signed [7:0] phase_byte;
    always_comb begin
        if (phase > 13'sd127)
            phase_byte = 8'sd127;
        else if (phase < -13'sd128)
            phase_byte = -8'sd128;
        else
            phase_byte = 8'(phase);
    end

    always_comb begin
        case (reg_addr)
            TAP:     reg_rdata = tap;
            FINE:    reg_rdata = fine;
            GAIN:    reg_rdata = gain;
            RHO:     reg_rdata = rho;
            HEAD:    reg_rdata = head;
            STATUS:  reg_rdata = {slow_gear, reference_lost, cal_err, lock, state};
            CAUSE:   reg_rdata = cause;
            TRIM_LO: reg_rdata = trim_count[7:0];
            TRIM_HI: reg_rdata = {5'd0, trim_count[10:8]};
            PHASE:   reg_rdata = phase_byte;
            STEP:    reg_rdata = step_codes;
            WINDOWS: reg_rdata = {5'd0, windows};
            SEED:    reg_rdata = seed;
            default: reg_rdata = 8'd0;
        endcase
    end

endmodule
