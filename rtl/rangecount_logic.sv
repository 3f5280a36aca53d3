module rangecount_logic #(
    parameter int TAPS = 30,
    parameter logic [7:0]  RHO_DEFAULT  = 8'd41,
    parameter logic [7:0]  HEAD_DEFAULT = 8'd74,
    parameter logic [10:0] TRIM_DEFAULT = 11'd667
) (
    input  wire             ref_clk,
    input  wire             rst_n,
    input  wire             div_clk,
    input  wire             tdc_lead,
    input  wire  [6:0]      tdc_cnt,
    input  wire  [6:0]      tdc_ph,
    input  wire  [3:0]      div_ratio,
    input  wire  [3:0]      reg_addr,
    input  wire  [7:0]      reg_wdata,
    input  wire             reg_wr,
    output logic            dco_en,
    output logic            div_restart,
    output logic            tdc_trim,
    output logic [2:0]      div_p,
    output logic            div_s,
    output logic [6:0]      fine_therm,
    output logic [4:0]      fine_bin,
    output logic [TAPS-2:0] tap_therm,
    output logic            lock,
    output logic            cal_err,
    output logic [7:0]      reg_rdata
);

    // reset: asserted at once, released on ref_clk
    logic [1:0] reset_sync;
    logic       reset_n;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // From the release of rst_n until the sequencer first restarts the divider or stops with an
    // error, the DCO runs at its longest tap and N = 8, so the divided clock can time a missing
    // reference both before the first reference edge and after it. tdc_trim holds the phase
    // detector clear meanwhile, because a divided edge would otherwise open a TDC window that only
    // a reference edge could close. The trim step's windows run on the reference all the same.
    logic free_run;

    // The divider and the phase detector are held in restart whenever the DCO is off: with no
    // divided clock, a reference edge would open a TDC window that only the clear ends, and the
    // ring would run for most of each period.
    logic dco_on;
    logic restart_request;
    logic trim_line;
    assign dco_en      = dco_on | free_run;
    assign div_restart = restart_request | !dco_en;
    assign tdc_trim    = trim_line | free_run;

    // divide ratio, accepted after two equal samples
    logic [3:0] ratio_meta;
    logic [3:0] ratio_sync;
    logic [3:0] ratio_last;
    logic [3:0] ratio;
    logic       ratio_changed;
    logic       ratio_valid;
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            ratio_meta    <= '0;
            ratio_sync    <= '0;
            ratio_last    <= '0;
            ratio         <= '0;
            ratio_changed <= 1'b0;
        end else begin
            ratio_meta    <= div_ratio;
            ratio_sync    <= ratio_meta;
            ratio_last    <= ratio_sync;
            ratio_changed <= 1'b0;
            if (ratio_sync == ratio_last && ratio_sync != ratio) begin
                ratio         <= ratio_sync;
                ratio_changed <= 1'b1;
            end
        end
    end
    assign ratio_valid = ratio >= 4'd6 && ratio <= 4'd12;

    // divided edges counted in Gray code on div_clk, so the count is good at any frequency ratio
    logic [2:0] divided_gray;
    logic [2:0] divided_binary;
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] seen_binary;
    logic [2:0] seen_last;
    logic [2:0] divided_edges;

    always_ff @(posedge div_clk or negedge reset_n) begin
        if (!reset_n)
            divided_gray <= '0;
        else
            divided_gray <= (divided_binary + 3'd1) ^ ((divided_binary + 3'd1) >> 1);
    end
    assign divided_binary = {divided_gray[2], divided_gray[2] ^ divided_gray[1],
                             divided_gray[2] ^ divided_gray[1] ^ divided_gray[0]};

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            seen_last <= '0;
        end else begin
            gray_meta <= divided_gray;
            gray_sync <= gray_meta;
            seen_last <= seen_binary;
        end
    end
    assign seen_binary   = {gray_sync[2], gray_sync[2] ^ gray_sync[1], gray_sync[2] ^ gray_sync[1] ^ gray_sync[0]};
    assign divided_edges = seen_binary - seen_last;

    logic        restore;
    logic        restore_slow;
    logic        recalibrate;
    logic [7:0]  restore_tap;
    logic [7:0]  restore_fine;
    logic [7:0]  restore_gain;
    logic [7:0]  rho;
    logic [7:0]  head;

    logic        trim_request;
    logic        trim_load;
    logic        port_busy;
    logic [10:0] trim_count;
    logic [10:0] window;
    logic signed [12:0] phase;
    logic signed [9:0]  error;

    logic [7:0]  tap;
    logic [7:0]  gain;
    logic [2:0][5:0] fast_terms;
    logic [2:0][5:0] slow_terms;
    logic [7:0]  step_codes;
    logic        calibration_error;
    logic [7:0]  cause;
    logic [3:0]  state;
    logic [2:0]  windows;
    logic [7:0]  seed;

    logic        preload;
    logic [7:0]  preload_code;
    logic        update;
    logic        slow_gear;
    logic        gear_change;
    logic        step_down;
    logic        step_up;
    logic        tracking;
    logic        lock_clear;
    logic [7:0]  code;
    logic [7:0]  fine;
    logic [7:0]  level;

    logic        locked;
    logic        slip;
    logic        reference_lost;
    logic        lost_seen;
    logic        no_reference;

    // a write sampled on this edge or the one before
    logic written;
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            written <= 1'b0;
        else
            written <= reg_wr;
    end
    assign port_busy = reg_wr | written;

    rangecount_tdc_read tdc_read (
        .ref_clk      (ref_clk),
        .rst_n        (reset_n),
        .trim_request (trim_request),
        .trim_count   (trim_count),
        .tdc_lead     (tdc_lead),
        .tdc_cnt      (tdc_cnt),
        .tdc_ph       (tdc_ph),
        .tdc_trim     (trim_line),
        .window       (window),
        .phase        (phase),
        .error        (error)
    );

    rangecount_sequencer #(.TAPS(TAPS)) sequencer (
        .ref_clk       (ref_clk),
        .rst_n         (reset_n),
        .ratio         (ratio),
        .ratio_valid   (ratio_valid),
        .ratio_changed (ratio_changed),
        .restore       (restore),
        .restore_slow  (restore_slow),
        .recalibrate   (recalibrate),
        .restore_tap   (restore_tap),
        .restore_fine  (restore_fine),
        .restore_gain  (restore_gain),
        .rho           (rho),
        .head          (head),
        .trim_count    (trim_count),
        .port_busy     (port_busy),
        .window        (window),
        .phase         (phase),
        .divided_edges (divided_edges),
        .lost_seen     (lost_seen),
        .slip          (slip),
        .locked        (locked),
        .level         (level),
        .dco_en        (dco_on),
        .div_restart   (restart_request),
        .trim_request  (trim_request),
        .trim_load     (trim_load),
        .tap           (tap),
        .gain          (gain),
        .fast_terms    (fast_terms),
        .slow_terms    (slow_terms),
        .step_codes    (step_codes),
        .cal_err       (calibration_error),
        .cause         (cause),
        .state         (state),
        .windows       (windows),
        .seed          (seed),
        .preload       (preload),
        .preload_code  (preload_code),
        .update        (update),
        .slow_gear     (slow_gear),
        .gear_change   (gear_change),
        .step_down     (step_down),
        .step_up       (step_up),
        .tracking      (tracking),
        .lock_clear    (lock_clear)
    );

    rangecount_loop_filter loop_filter (
        .ref_clk      (ref_clk),
        .rst_n        (reset_n),
        .preload      (preload),
        .preload_code (preload_code),
        .update       (update),
        .slow_gear    (slow_gear),
        .gear_change  (gear_change),
        .fast_terms   (fast_terms),
        .slow_terms   (slow_terms),
        .error        (error),
        .step_down    (step_down),
        .step_up      (step_up),
        .step_codes   (step_codes),
        .code         (code),
        .fine         (fine),
        .level        (level)
    );

    rangecount_lock_detect lock_detect (
        .ref_clk      (ref_clk),
        .rst_n        (reset_n),
        .active       (tracking),
        .clear        (lock_clear),
        .phase        (phase),
        .loss_limit   (10'((22'(trim_count) * 22'd154) >> 10)),
        .wrap_limit   (10'(trim_count >> 1)),
        .divided_edges (divided_edges),
        .lock         (locked),
        .slip         (slip)
    );

    rangecount_ref_monitor ref_monitor (
        .ref_clk        (ref_clk),
        .div_clk        (div_clk),
        .rst_n          (reset_n),
        .dco_en         (dco_on),
        .reference_lost (reference_lost),
        .lost_seen      (lost_seen)
    );

    logic owned;
    logic taken;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            owned <= 1'b0;
        else
            owned <= taken;
    end
    assign taken    = owned | restart_request | calibration_error;
    assign free_run = rst_n & ~taken;

    rangecount_ref_timeout ref_timeout (
        .div_clk      (div_clk),
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .taken        (taken),
        .no_reference (no_reference)
    );

    rangecount_registers #(
        .RHO_DEFAULT  (RHO_DEFAULT),
        .HEAD_DEFAULT (HEAD_DEFAULT),
        .TRIM_DEFAULT (TRIM_DEFAULT)
    ) registers (
        .ref_clk        (ref_clk),
        .rst_n          (reset_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_wr         (reg_wr),
        .reg_rdata      (reg_rdata),
        .restore        (restore),
        .restore_slow   (restore_slow),
        .recalibrate    (recalibrate),
        .restore_tap    (restore_tap),
        .restore_fine   (restore_fine),
        .restore_gain   (restore_gain),
        .rho            (rho),
        .head           (head),
        .trim_count     (trim_count),
        .trim_load      (trim_load),
        .window         (window),
        .tap            (tap),
        .fine           (fine),
        .gain           (gain),
        .state          (state),
        .lock           (lock),
        .cal_err        (cal_err),
        .reference_lost (reference_lost),
        .slow_gear      (slow_gear),
        .cause          (cause | {1'b0, no_reference, 6'd0}),
        .phase          (phase),
        .step_codes     (step_codes),
        .windows        (windows),
        .seed           (seed)
    );

    // codes to the DCO and divider
    always_comb begin
        for (int i = 0; i < TAPS - 1; i++)
            tap_therm[i] = free_run | tap > 8'(i);
        for (int j = 0; j < 7; j++)
            fine_therm[j] = code[7:5] > 3'(j);
    end
    assign fine_bin = code[4:0];
    assign div_p    = free_run ? 3'd4 : ratio_valid ? ratio[3:1] : 3'd0;
    assign div_s    = !free_run & ratio_valid & ratio[0];

    assign lock    = locked & ~reference_lost;
    assign cal_err = calibration_error | no_reference;

endmodule
