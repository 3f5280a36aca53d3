`timescale 1ps / 1fs

module tb_reset #(
    parameter int TAPS = 30,
    parameter int RESET_CYCLES = 8,
    parameter int RUN_CYCLES = 400
);

    localparam real REF_PERIOD = 20000.0;
    localparam real T_CELL = 70.0;
    localparam real T_HEAD = 450.0;
    localparam real DT_FINE = 0.75;
    localparam real T_LSB = 30.0;
    localparam real DIV_DELAY = 150.0;
    localparam real TDC_DELAY = 500.0;

    // every input starts unknown, as at power-up
    logic        ref_clk;
    logic        rst_n;
    logic        tdc_lead;
    logic [6:0]  tdc_cnt;
    logic [6:0]  tdc_ph;
    logic [3:0]  div_ratio;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic        reg_wr;

    wire            dco_en;
    wire            div_restart;
    wire            tdc_trim;
    wire [2:0]      div_p;
    wire            div_s;
    wire [6:0]      fine_therm;
    wire [4:0]      fine_bin;
    wire [TAPS-2:0] tap_therm;
    wire            lock;
    wire            cal_err;
    wire [7:0]      reg_rdata;

    // a free clock in reset, then the divided ring
    logic free_clk;
    logic divided = 1'b0;
    bit   released = 1'b0;
    wire  div_clk = released ? divided : free_clk;

    rangecount_logic #(.TAPS(TAPS)) dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .div_clk     (div_clk),
        .tdc_lead    (tdc_lead),
        .tdc_cnt     (tdc_cnt),
        .tdc_ph      (tdc_ph),
        .div_ratio   (div_ratio),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_wr      (reg_wr),
        .dco_en      (dco_en),
        .div_restart (div_restart),
        .tdc_trim    (tdc_trim),
        .div_p       (div_p),
        .div_s       (div_s),
        .fine_therm  (fine_therm),
        .fine_bin    (fine_bin),
        .tap_therm   (tap_therm),
        .lock        (lock),
        .cal_err     (cal_err),
        .reg_rdata   (reg_rdata)
    );

    // reference at 50 MHz; the free clock a little faster and on its own phase
    bit clocks_on = 1'b0;
    initial begin
        wait (clocks_on);
        forever begin
            ref_clk = 1'b1;
            #(REF_PERIOD / 2.0);
            ref_clk = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    initial begin
        wait (clocks_on);
        #3700.0;
        forever begin
            free_clk = 1'b1;
            #9830.0;
            free_clk = 1'b0;
            #9830.0;
        end
    end

    // ring, divider and TDC as in the Verilator bench, closed on the logic's own codes
    int code = 0;
    always @(negedge ref_clk)
        if (released)
            code = 32 * $countones(fine_therm) + int'(fine_bin);

    logic dco = 1'b0;
    real  dco_period;
    initial begin
        wait (released);
        forever begin
            if (dco_en !== 1'b1) begin
                dco = 1'b0;
                @(posedge dco_en);
                #100.0;
            end
            dco_period = 2.0 * ($countones(tap_therm) * T_CELL + T_HEAD) + code * DT_FINE;
            dco = 1'b1;
            #(dco_period / 2.0);
            dco = 1'b0;
            #(dco_period / 2.0);
        end
    end

    int divide_count = 0;
    always @(posedge dco) begin
        if (div_restart) begin
            divide_count = 0;
            divided <= 1'b0;
        end else begin
            divide_count = divide_count + 1;
            if (divide_count == 2 * int'(div_p) + int'(div_s)) begin
                divide_count = 0;
                divided <= #(DIV_DELAY) 1'b1;
            end else if (divide_count == int'(div_p)) begin
                divided <= #(DIV_DELAY) 1'b0;
            end
        end
    end

    int  opened = 0;
    real opened_at;
    bit  trim_window = 1'b0;

    task automatic hold(input real span, input bit lead);
        int stages;
        int cycles;
        int rest;
        logic [6:0] phases;
        stages = int'($floor(span / T_LSB));
        cycles = stages / 14;
        rest   = stages % 14;
        for (int j = 0; j < 7; j++)
            phases[j] = rest <= 7 ? (j < rest) : (j >= rest - 7);
        // delayed nonblocking updates, because Icarus 12 aborts on join_none in an automatic task
        tdc_cnt  <= #(TDC_DELAY) 7'(cycles);
        tdc_ph   <= #(TDC_DELAY) phases;
        tdc_lead <= #(TDC_DELAY) lead;
    endtask

    always @(tdc_trim) begin
        opened = 0;
        trim_window = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (!released) begin
        end else if (tdc_trim) begin
            if (!trim_window) begin
                trim_window = 1'b1;
                opened_at = $realtime;
            end else begin
                trim_window = 1'b0;
                hold($realtime - opened_at, 1'b1);
            end
        end else if (opened == 0) begin
            opened = 1;
            opened_at = $realtime;
        end else if (opened == 2) begin
            opened = 0;
            hold($realtime - opened_at, 1'b0);
        end
    end

    always @(posedge divided) begin
        if (released && !tdc_trim) begin
            if (opened == 0) begin
                opened = 2;
                opened_at = $realtime;
            end else if (opened == 1) begin
                opened = 0;
                hold($realtime - opened_at, 1'b1);
            end
        end
    end

    // one line an output, value printed bit by bit
    int reset_samples = 0;
    int release_samples = 0;
    task automatic sample(input string phase);
        int index;
        if (phase == "reset") begin
            index = reset_samples;
            reset_samples++;
        end else begin
            index = release_samples;
            release_samples++;
        end
        $display("OUT %s %0d dco_en %b", phase, index, dco_en);
        $display("OUT %s %0d div_restart %b", phase, index, div_restart);
        $display("OUT %s %0d tdc_trim %b", phase, index, tdc_trim);
        $display("OUT %s %0d div_p %b", phase, index, div_p);
        $display("OUT %s %0d div_s %b", phase, index, div_s);
        $display("OUT %s %0d fine_therm %b", phase, index, fine_therm);
        $display("OUT %s %0d fine_bin %b", phase, index, fine_bin);
        $display("OUT %s %0d tap_therm %b", phase, index, tap_therm);
        $display("OUT %s %0d lock %b", phase, index, lock);
        $display("OUT %s %0d cal_err %b", phase, index, cal_err);
        $display("OUT %s %0d reg_rdata %b", phase, index, reg_rdata);
    endtask

    initial begin
        // reset asserted with unknown data and strobe, then the clocks started. A clock edge in
        // the time step of the reset's first fall meets a register with its reset still
        // unknown, and the default branch of a case on an unknown state would clear what the
        // reset leaves out.
        #1000.0;
        rst_n     = 1'b0;
        reg_wr    = 1'bx;
        reg_addr  = 'x;
        reg_wdata = 'x;
        div_ratio = 'x;
        tdc_lead  = 1'bx;
        tdc_cnt   = 'x;
        tdc_ph    = 'x;
        #500.0;
        sample("reset");
        clocks_on = 1'b1;
        repeat (RESET_CYCLES) begin
            @(posedge ref_clk);
            #5000.0;
            sample("reset");
        end

        // inputs known for two cycles before release
        reg_wr    = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = 8'd0;
        div_ratio = 4'd8;
        tdc_lead  = 1'b0;
        tdc_cnt   = 7'd0;
        tdc_ph    = 7'd0;
        repeat (2) begin
            @(posedge ref_clk);
            #5000.0;
            sample("reset");
        end

        // release off the reference edge, then a new ratio halfway; the address walks every register
        #2000.0;
        released = 1'b1;
        rst_n    = 1'b1;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge ref_clk);
            #5000.0;
            sample("release");
            reg_addr = 4'(cycle);
            if (cycle == RUN_CYCLES / 2)
                div_ratio = 4'd12;
        end

        $display("DONE reset=%0d release=%0d", reset_samples, release_samples);
        $finish;
    end

endmodule
