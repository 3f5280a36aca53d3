`timescale 1ps / 1fs

module tb_rangecount;

    localparam int TAPS = 30;
    localparam real REF_PERIOD = 20000.0;
    localparam real T_CELL = 70.0;
    localparam real T_HEAD = 450.0;
    localparam real DT_FINE = 0.75;
    localparam real T_LSB = 30.0;
    localparam real DIV_DELAY = 150.0;
    localparam real TDC_DELAY = 500.0;

    // logic boundary
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_clk = 1'b0;
    logic        tdc_lead = 1'b0;
    logic [6:0]  tdc_cnt = '0;
    logic [6:0]  tdc_ph = '0;
    logic [3:0]  div_ratio = 4'd6;
    logic [3:0]  reg_addr = '0;
    logic [7:0]  reg_wdata = '0;
    logic        reg_wr = 1'b0;

    wire [34:0]        din;
    wire [28+TAPS-1:0] dout;

    assign din = {reg_wr, reg_wdata, reg_addr, div_ratio, tdc_ph, tdc_cnt, tdc_lead, div_clk, rst_n, ref_clk};

    rangecount_cosim #(.TAPS(TAPS)) dut (.din(din), .dout(dout));

    wire            dco_en      = dout[0];
    wire            div_restart = dout[1];
    wire            tdc_trim    = dout[2];
    wire [2:0]      div_p       = dout[5:3];
    wire            div_s       = dout[6];
    wire [6:0]      ft          = dout[13:7];
    wire [4:0]      fb          = dout[18:14];
    wire            lock        = dout[19];
    wire            cal_err     = dout[20];
    wire [7:0]      reg_rdata   = dout[28:21];
    wire [TAPS-2:0] th          = dout[28+TAPS-1:29];

    // reference
    bit  reference_on = 1'b1;
    real ref_offset;
    initial begin
        #(ref_offset);
        forever begin
            if (reference_on) ref_clk = 1'b1;
            #(REF_PERIOD / 2.0);
            ref_clk = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    // fine code retimed on the falling reference edge
    int code = 0;
    always @(negedge ref_clk)
        code = 32 * $countones(ft) + int'(fb);

    // ring oscillator
    logic dco = 1'b0;
    real  dco_period;
    real  start_delay = 100.0;
    int   jitter;
    initial begin
        forever begin
            if (!dco_en) begin
                dco = 1'b0;
                @(posedge dco_en);
                #(start_delay);
            end
            // period with a seeded +/-1 ps white jitter
            jitter = $urandom_range(0, 2000);
            dco_period = 2.0 * ($countones(th) * T_CELL + T_HEAD) + code * DT_FINE
                       + (jitter - 1000) / 1000.0;
            dco = 1'b1;
            #(dco_period / 2.0);
            dco = 1'b0;
            #(dco_period / 2.0);
        end
    end

    // divider N = 2P + S with restart
    int divide_count = 0;
    always @(posedge dco) begin
        if (div_restart) begin
            divide_count = 0;
            div_clk <= 1'b0;
        end else begin
            divide_count = divide_count + 1;
            if (divide_count == 2 * int'(div_p) + int'(div_s)) begin
                divide_count = 0;
                div_clk <= #(DIV_DELAY) 1'b1;
            end else if (divide_count == int'(div_p)) begin
                div_clk <= #(DIV_DELAY) 1'b0;
            end
        end
    end

    // TDC: phase detector window, ring count and phase, hold register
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
        fork
            begin
                #(TDC_DELAY);
                tdc_cnt  = 7'(cycles);
                tdc_ph   = phases;
                tdc_lead = lead;
            end
        join_none
    endtask

    always @(tdc_trim) begin
        opened = 0;
        trim_window = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (tdc_trim) begin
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

    always @(posedge div_clk) begin
        if (!tdc_trim) begin
            if (opened == 0) begin
                opened = 2;
                opened_at = $realtime;
            end else if (opened == 1) begin
                opened = 0;
                hold($realtime - opened_at, 1'b1);
            end
        end
    end

    // register port
    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = value;
        reg_wr    = 1'b1;
        @(negedge ref_clk);
        reg_wr    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        @(negedge ref_clk);
        reg_addr = address;
        #1000;
        value = reg_rdata;
    endtask

    // trace of the sequencer, +trace
    bit trace = 1'b0;
    always @(posedge ref_clk) begin
        if (trace)
            $display("T %0.1f st=%0d cyc=%0d tap=%0d code=%0d ph=%0d win=%0d drift=%0d edges=%0d err=%0d steps=%0d lk=%0d ce=%0d cause=%0h",
                $realtime / 1000.0, dut.logic_top.sequencer.state, dut.logic_top.sequencer.cycle,
                dut.logic_top.sequencer.tap, dut.logic_top.code, dut.logic_top.phase, dut.logic_top.window,
                dut.logic_top.sequencer.drift, dut.logic_top.sequencer.edges, dut.logic_top.sequencer.error,
                dut.logic_top.sequencer.tap_steps, lock, cal_err, dut.logic_top.sequencer.cause);
    end

    // gear of the loop filter at each update after a CTRL write, sampled mid-cycle
    int updates = 0;
    bit first_slow = 1'b0;
    bit every_slow = 1'b1;
    always @(negedge ref_clk) begin
        if (dut.logic_top.update) begin
            if (updates == 0)
                first_slow = dut.logic_top.slow_gear;
            every_slow = every_slow & dut.logic_top.slow_gear;
            updates++;
        end
    end

    task automatic watch_gear();
        updates    = 0;
        first_slow = 1'b0;
        every_slow = 1'b1;
    endtask

    // cases
    int    failures = 0;
    int    seed = 1;
    int    ratio = 6;
    string test = "cold";
    real   released;
    real   locked_at;
    logic [7:0] saved_tap, saved_fine, saved_gain, value;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic wait_lock(input real limit, output real at);
        real start;
        start = $realtime;
        at = -1.0;
        while ($realtime - start < limit) begin
            @(posedge ref_clk);
            if (lock) begin
                at = $realtime;
                break;
            end
        end
    endtask

    task automatic release_reset();
        rst_n = 1'b0;
        #(3.0 * REF_PERIOD + 1234.0);
        rst_n = 1'b1;
        released = $realtime;
    endtask

    task automatic hold_lock(input int cycles, output int drops, output int slips);
        logic [7:0] status;
        drops = 0;
        slips = 0;
        for (int k = 0; k < cycles; k++) begin
            @(posedge ref_clk);
            if (!lock) drops++;
        end
        read_register(4'h6, status);
        if (status[3:0] != 4'd7) slips++;
    endtask

    task automatic report_codes(input string label);
        logic [7:0] t, f, g, w, s;
        read_register(4'h1, t);
        read_register(4'h2, f);
        read_register(4'h3, g);
        read_register(4'hC, w);
        read_register(4'hD, s);
        $display("%s tap=%0d fine=%0d gain=%0d windows=%0d seed=%0d", label, t, f, g, w, s);
    endtask

    initial begin
        int drops, slips;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("ratio=%d", ratio));
        void'($value$plusargs("test=%s", test));
        trace = $test$plusargs("trace");
        void'($urandom(seed));
        ref_offset = 1000.0 + $urandom_range(0, 18000);
        start_delay = 100.0 + $urandom_range(0, 3000);
        div_ratio = 4'(ratio);

        release_reset();

        if (test == "bad_ratio") begin
            #(2000000.0);
            $display("RESULT test=%s ratio=%0d cal_err=%0d dco_en=%0d lock=%0d", test, ratio, cal_err, dco_en, lock);
            check(cal_err == 1'b1, "cal_err not raised for an invalid ratio");
            check(dco_en == 1'b0, "DCO enabled with an invalid ratio");
        end else begin
            wait_lock(8000000.0, locked_at);
            check(locked_at > 0.0, "no lock from cold start");
            check(cal_err == 1'b0, "cal_err raised in a cold start");
            $display("RESULT test=cold ratio=%0d lock_ns=%0.1f", ratio, (locked_at - released) / 1000.0);
            report_codes("CODES");
            if (locked_at > 0.0) begin
                hold_lock(200, drops, slips);
                check(drops == 0, $sformatf("lock dropped %0d times", drops));
                check(slips == 0, "left tracking while locked");
            end

            if (test == "ref_loss") begin
                real stopped;
                real dropped;
                @(negedge ref_clk);
                reference_on = 1'b0;
                stopped = $realtime + REF_PERIOD / 2.0;
                dropped = -1.0;
                while ($realtime - stopped < 2000000.0) begin
                    @(posedge dco);
                    if (!lock && dropped < 0.0) dropped = $realtime;
                end
                check(dropped > 0.0 && dropped - stopped <= 4.0 * REF_PERIOD + 1000.0,
                      "lock not dropped within four divided periods of a lost reference");
                $display("RESULT test=ref_loss ratio=%0d drop_ns=%0.1f", ratio, (dropped - stopped) / 1000.0);
                @(posedge dco);
                reference_on = 1'b1;
                released = $realtime;
                wait_lock(8000000.0, locked_at);
                check(locked_at > 0.0, "no lock after the reference returned");
                check(cal_err == 1'b1, "cal_err not raised for a lost reference");
                $display("RESULT test=ref_return ratio=%0d lock_ns=%0.1f cal_err=%0d", ratio, (locked_at - released) / 1000.0, cal_err);
            end

            if (test == "restore") begin
                read_register(4'h1, saved_tap);
                read_register(4'h2, saved_fine);
                read_register(4'h3, saved_gain);
                #(3333.0);
                release_reset();
                repeat (3) @(posedge ref_clk);
                write_register(4'h1, saved_tap);
                write_register(4'h2, saved_fine);
                write_register(4'h3, saved_gain);
                watch_gear();
                write_register(4'h0, 8'h01);
                released = $realtime;
                wait_lock(4000000.0, locked_at);
                check(locked_at > 0.0, "no lock after restore");
                check(cal_err == 1'b0, "cal_err raised after restore");
                check(updates > 0 && !first_slow, "restore did not start tracking in the fast gear");
                $display("RESULT test=restore ratio=%0d lock_ns=%0.1f first_slow=%0d", ratio,
                         (locked_at - released) / 1000.0, first_slow);
                report_codes("CODES");

                // the same codes restored with the slow gear from the first update
                #(3333.0);
                release_reset();
                repeat (3) @(posedge ref_clk);
                write_register(4'h1, saved_tap);
                write_register(4'h2, saved_fine);
                write_register(4'h3, saved_gain);
                watch_gear();
                write_register(4'h0, 8'h03);
                released = $realtime;
                wait_lock(10000000.0, locked_at);
                check(locked_at > 0.0, "no lock after a slow restore");
                check(cal_err == 1'b0, "cal_err raised after a slow restore");
                check(updates > 0 && first_slow, "slow restore did not start tracking in the slow gear");
                check(every_slow, "slow restore left the slow gear");
                $display("RESULT test=restore_slow ratio=%0d lock_ns=%0.1f first_slow=%0d updates=%0d every_slow=%0d",
                         ratio, (locked_at - released) / 1000.0, first_slow, updates, every_slow);
                report_codes("CODES");
            end
        end

        $display("DONE failures=%0d", failures);
        $finish;
    end

    // with the DCO off there is no divided clock, so the divider and phase detector stay in restart
    int restart_misses = 0;
    always @(posedge ref_clk) begin
        if (rst_n && !dco_en && !div_restart) begin
            if (restart_misses == 0) begin
                failures++;
                $display("FAIL DCO off with the divider released at %0t", $realtime);
            end
            restart_misses++;
        end
    end

    initial begin
        #(30000000.0);
        $display("FAIL timeout");
        $display("DONE failures=%0d", failures + 1);
        $finish;
    end

endmodule
