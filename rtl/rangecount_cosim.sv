module rangecount_cosim #(
    parameter int TAPS = 30
) (
    input  wire  [34:0]        din,
    output wire  [28+TAPS-1:0] dout
);

    wire [2:0]      div_p;
    wire [6:0]      fine_therm;
    wire [4:0]      fine_bin;
    wire [TAPS-2:0] tap_therm;
    wire [7:0]      reg_rdata;

    rangecount_logic #(.TAPS(TAPS)) logic_top (
        .ref_clk     (din[0]),
        .rst_n       (din[1]),
        .div_clk     (din[2]),
        .tdc_lead    (din[3]),
        .tdc_cnt     (din[10:4]),
        .tdc_ph      (din[17:11]),
        .div_ratio   (din[21:18]),
        .reg_addr    (din[25:22]),
        .reg_wdata   (din[33:26]),
        .reg_wr      (din[34]),
        .dco_en      (dout[0]),
        .div_restart (dout[1]),
        .tdc_trim    (dout[2]),
        .div_p       (div_p),
        .div_s       (dout[6]),
        .fine_therm  (fine_therm),
        .fine_bin    (fine_bin),
        .tap_therm   (tap_therm),
        .lock        (dout[19]),
        .cal_err     (dout[20]),
        .reg_rdata   (reg_rdata)
    );

    assign dout[5:3]           = div_p;
    assign dout[13:7]          = fine_therm;
    assign dout[18:14]         = fine_bin;
    assign dout[28:21]         = reg_rdata;
    assign dout[28+TAPS-1:29]  = tap_therm;

endmodule
