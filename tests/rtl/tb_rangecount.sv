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

    // reference; with start_at_once, a reference turned on gives its first edge at that moment
    bit  reference_on = 1'b1;
    bit  start_at_once = 1'b0;
    // the offset is drawn at time 0 by the cases, so it is read a picosecond later
    real ref_offset;
    initial begin
        #1;
        #(ref_offset);
        forever begin
            if (start_at_once && !reference_on)
                @(posedge reference_on);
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

    // ring oscillator; fine_gain scales the fine step about code 128
    logic dco = 1'b0;
    real  dco_period;
    real  head_delay = T_HEAD;
    real  start_delay = 100.0;
    real  fine_gain = 1.0;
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
            dco_period = 2.0 * ($countones(th) * T_CELL + head_delay) + (128.0 + fine_gain * (code - 128)) * DT_FINE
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

    // reg_rdata is combinational, so it can be read with no reference
    task automatic peek_register(input logic [3:0] address, output logic [7:0] value);
        reg_addr = address;
        #1000;
        value = reg_rdata;
    endtask

    // writes on consecutive cycles, reg_wr held high throughout
    task automatic write_burst(input logic [3:0] addresses[], input logic [7:0] values[]);
        @(negedge ref_clk);
        reg_wr = 1'b1;
        foreach (addresses[k]) begin
            reg_addr  = addresses[k];
            reg_wdata = values[k];
            @(negedge ref_clk);
        end
        reg_wr = 1'b0;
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

    // closures, TRACK cycles without lock since the closure and since lock was last high, and
    // the longest such run; the timeout cases raise the plant's fine gain in tracking for the
    // first boosted_closures closures, or from the moment boosted is set
    localparam int TRACK = 7;
    int  closures = 0;
    int  unlocked_cycles = 0;
    int  since_lock = 0;
    int  longest_unlocked = 0;
    int  boosted_closures = 0;
    bit  boosted = 1'b0;
    real boost = 3.0;
    logic [3:0] last_state = '0;
    always @(negedge ref_clk) begin
        if (dut.logic_top.sequencer.state == 4'(TRACK) && last_state != 4'(TRACK)) begin
            closures++;
            unlocked_cycles = 0;
            since_lock = 0;
        end
        if (dut.logic_top.sequencer.state == 4'(TRACK) && !lock) begin
            unlocked_cycles++;
            since_lock++;
            if (since_lock > longest_unlocked)
                longest_unlocked = since_lock;
        end
        if (lock)
            since_lock = 0;
        fine_gain = dut.logic_top.sequencer.state == 4'(TRACK) && (closures <= boosted_closures || boosted) ? boost : 1.0;
        last_state = dut.logic_top.sequencer.state;
    end

    // lock's first fall after lock_fell is cleared; lock changes on divided edges, which a
    // check on ring edges would see up to one ring period late
    real lock_fell = 0.0;
    always @(negedge lock)
        if (lock_fell < 0.0)
            lock_fell = $realtime;

    // divided edges since reset release
    int divided = 0;
    always @(posedge div_clk)
        divided++;

    int cal_err_rises = 0;
    always @(posedge cal_err)
        cal_err_rises++;

    // tap of the last fine-gain window
    localparam int RAMP = 4;
    int ramp_tap = -1;
    always @(negedge ref_clk)
        if (dut.logic_top.sequencer.state == 4'(RAMP))
            ramp_tap = int'(dut.logic_top.sequencer.tap);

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

    // every filter update against the filter's equations written out plainly
    int filter_updates = 0;
    int filter_misses = 0;
    int filter_pinned = 0;
    int filter_gear_changes = 0;

    function automatic longint term_value(input logic [5:0] term, input longint error);
        if (!term[5])
            return 0;
        return (term[4] ? -error : error) * (longint'(1) << term[3:0]);
    endfunction

    always @(negedge ref_clk) begin
        longint error, fast, slow, proportional, integral, integrator, next, value, top;
        int expected;
        if (rst_n && dut.logic_top.loop_filter.update_held && !dut.logic_top.loop_filter.preload_held) begin
            top = (longint'(256) << 16) - 1;
            error = longint'(dut.logic_top.phase);
            if (error > 511) error = 511;
            if (error < -511) error = -511;
            fast = 0;
            slow = 0;
            for (int j = 0; j < 3; j++) begin
                fast += term_value(dut.logic_top.fast_terms[j], error);
                slow += term_value(dut.logic_top.slow_terms[j], error);
            end
            proportional = (dut.logic_top.loop_filter.slow_held ? slow : fast) * 64;
            integral = dut.logic_top.loop_filter.slow_held ? slow : fast * 8;
            integrator = longint'(dut.logic_top.loop_filter.integrator);
            next = integrator - integral;
            if (dut.logic_top.loop_filter.gear_held) begin
                next -= (fast - slow) * 64;
                filter_gear_changes++;
            end
            if (dut.logic_top.loop_filter.down_held)
                next += longint'(dut.logic_top.step_codes) << 16;
            else if (dut.logic_top.loop_filter.up_held)
                next -= longint'(dut.logic_top.step_codes) << 16;
            if (next < 0) next = 0;
            if (next > top) next = top;
            value = next - proportional + longint'(dut.logic_top.loop_filter.residue);
            expected = value < 0 ? 0 : value > top ? 255 : int'(value >> 16);
            if (value < 0 || value > top)
                filter_pinned++;
            filter_updates++;
            if (expected != int'(dut.logic_top.code) || next != longint'(dut.logic_top.loop_filter.next_integrator)
                    || 16'(value) != dut.logic_top.loop_filter.output_value[15:0]) begin
                if (filter_misses == 0)
                    $display("FAIL filter update at %0t: code %0d integrator %0d, expected %0d and %0d",
                             $realtime, dut.logic_top.code, dut.logic_top.loop_filter.next_integrator, expected, next);
                filter_misses++;
                failures++;
            end
        end
    end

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

    // no reference from power-up: the DCO runs at its longest tap and N = 8 until the timeout
    task automatic no_reference_case();
        localparam int LIMIT = 29;
        real started, raised, expected, ring_period;
        int  edges_at_rise;
        logic [7:0] cause, status;
        reference_on = 1'b0;
        release_reset();
        divided = 0;
        #(5000.0);
        check(dco_en && !div_restart, "DCO not running or divider held with no reference");
        check(&th, "DCO not at its longest tap with no reference");
        check(div_p == 3'd4 && !div_s, "divider not at N = 8 with no reference");
        check(tdc_trim, "phase detector not held clear with no reference");
        check(!cal_err, "cal_err raised at reset release");

        // the plant divides by counting ring edges from the first, and holds code 0
        started = $realtime;
        raised = -1.0;
        while ($realtime - started < 3000000.0) begin
            @(posedge div_clk);
            #1;
            if (cal_err) begin
                raised = $realtime - 1.0;
                break;
            end
        end
        edges_at_rise = divided;
        ring_period = 2.0 * ((TAPS - 1) * T_CELL + head_delay);
        expected = released + start_delay + (8 * LIMIT - 1) * ring_period + DIV_DELAY;
        $display("RESULT test=no_ref ratio=%0d cal_err_ns=%0.1f edges=%0d expected_ns=%0.1f",
                 ratio, (raised - released) / 1000.0, edges_at_rise, (expected - released) / 1000.0);
        check(raised > 0.0, "cal_err not raised with no reference");
        check(edges_at_rise == LIMIT, $sformatf("cal_err after %0d divided edges, not %0d", edges_at_rise, LIMIT));
        check(raised > 0.0 && raised - expected < 100.0 && expected - raised < 100.0,
              "cal_err not at the expected time");

        // the plant keeps running and the error reads back with no clock
        divided = 0;
        #(200000.0);
        check(divided >= 4 && dco_en, "DCO stopped after the timeout");
        peek_register(4'h7, cause);
        peek_register(4'h6, status);
        check(cause == 8'h40, $sformatf("CAUSE reads %02h with no reference", cause));
        check(status[5], "STATUS does not show cal_err with no reference");

        // a late reference hands over to the sequencer, cal_err holding until rst_n
        reference_on = 1'b1;
        wait_lock(8000000.0, locked_at);
        check(locked_at > 0.0, "no lock once the reference arrived");
        check(cal_err, "cal_err cleared without a reset");
        $display("RESULT test=late_ref ratio=%0d lock_ns=%0.1f cal_err=%0d", ratio,
                 (locked_at - released) / 1000.0, cal_err);
        release_reset();
        wait_lock(8000000.0, locked_at);
        check(locked_at > 0.0 && !cal_err, "no clean lock after a reset with the reference present");
        $display("RESULT test=reset_ref ratio=%0d lock_ns=%0.1f cal_err=%0d", ratio,
                 (locked_at - released) / 1000.0, cal_err);
    endtask

    // no reference from power-up until 1 ns after divided edge start_edge of the timeout
    task automatic reference_race_case(input int start_edge);
        logic [7:0] cause;
        start_at_once = 1'b1;
        reference_on = 1'b0;
        release_reset();
        divided = 0;
        while (divided < start_edge) begin
            @(posedge div_clk);
            #1;
        end
        #(999.0);
        reference_on = 1'b1;
        wait_lock(8000000.0, locked_at);
        read_register(4'h7, cause);
        $display("RESULT test=ref_race ratio=%0d edge=%0d lock_ns=%0.1f cal_err_rises=%0d cause=%0d", ratio,
                 start_edge, (locked_at - released) / 1000.0, cal_err_rises, cause);
        check(locked_at > 0.0, "no lock once the reference started");
        check(cal_err_rises == 0 && cause == 8'h00,
              $sformatf("cal_err raised %0d times, CAUSE %02h, with the reference from divided edge %0d",
                        cal_err_rises, cause, start_edge));
    endtask

    // reference stopped after edge stop_edge after release, before the first search window,
    // and back 2 us later
    task automatic early_stop_case(input int stop_edge);
        logic [7:0] cause;
        logic [3:0] state_at_stop;
        real stopped, raised;
        release_reset();
        repeat (stop_edge) @(posedge ref_clk);
        #1;
        reference_on = 1'b0;
        stopped = $realtime;
        state_at_stop = dut.logic_top.sequencer.state;
        raised = -1.0;
        while ($realtime - stopped < 2000000.0) begin
            @(posedge div_clk);
            #1;
            if (cal_err && raised < 0.0)
                raised = $realtime;
        end
        peek_register(4'h7, cause);
        $display("RESULT test=early_stop ratio=%0d edge=%0d state=%0d cal_err_ns=%0.1f cause=%0d dco_en=%0d longest=%0d",
                 ratio, stop_edge, state_at_stop, raised < 0.0 ? -1.0 : (raised - stopped) / 1000.0, cause, dco_en, &th);
        check(raised > 0.0 && cause == 8'h40, $sformatf("cal_err %0d with CAUSE %02h after the reference stopped", cal_err, cause));
        check(dco_en && &th, "DCO not running at its longest tap with no reference");
        reference_on = 1'b1;
        wait_lock(8000000.0, locked_at);
        check(locked_at > 0.0 && cal_err, "no lock with cal_err held once the reference returned");
        $display("RESULT test=early_return ratio=%0d lock_ns=%0.1f cal_err=%0d", ratio,
                 (locked_at - stopped) / 1000.0 - 2000.0, cal_err);
    endtask

    // reference stopped for gap cycles after the rising edge of window cycle loss_cycle
    task automatic search_loss_case(input int loss_cycle, input int loss_window, input int gap);
        real returned, restarted;
        logic [7:0] tap_lost, tap_restart;
        logic [3:0] state_restart;
        bit   seen_lost;
        forever begin
            @(posedge ref_clk);
            #1;
            if (dut.logic_top.sequencer.state == 4'd3 && dut.logic_top.sequencer.cycle == 5'(loss_cycle)
                    && dut.logic_top.sequencer.windows == 3'(loss_window))
                break;
        end
        tap_lost = dut.logic_top.sequencer.tap;
        @(negedge ref_clk);
        reference_on = 1'b0;
        seen_lost = 1'b0;
        repeat (gap) begin
            #(REF_PERIOD);
            seen_lost |= dut.logic_top.reference_lost;
        end
        reference_on = 1'b1;
        @(posedge ref_clk);
        returned = $realtime;
        restarted = -1.0;
        repeat (6) begin
            @(posedge ref_clk);
            #1;
            if (div_restart && restarted < 0.0) begin
                restarted = $realtime;
                tap_restart = dut.logic_top.sequencer.tap;
                state_restart = dut.logic_top.sequencer.state;
            end
        end
        // Stopped in cycle 1, the divider stays in restart through the gap, so the monitor sees no
        // divided edge and the window simply starts after it. A window whose last cycle is the
        // first after the gap ends on readings taken before it, so its decision stands. Any other
        // window is run again at its own tap.
        if (loss_cycle == 1) begin
            check(!seen_lost && restarted < 0.0, "loss seen with the divider held in restart");
        end else begin
            check(seen_lost, "reference loss not seen during the search");
            check(restarted > 0.0, "search window not restarted after the reference returned");
        end
        if (loss_cycle > 1 && loss_cycle < 12)
            check(restarted < 0.0 || tap_restart == tap_lost,
                  $sformatf("window restarted at tap %0d, lost at tap %0d", tap_restart, tap_lost));
        $display("RESULT test=search_loss ratio=%0d cycle=%0d gap=%0d seen=%0d restart_cycles=%0d tap_lost=%0d tap_restart=%0d state_restart=%0d",
                 ratio, loss_cycle, gap, seen_lost, restarted < 0.0 ? -1 : int'((restarted - returned) / REF_PERIOD) + 1,
                 tap_lost, tap_restart, state_restart);
    endtask

    // The search's error at the tap it accepted against the plant's drift over eight cycles, in
    // half steps, and GAIN against the plant's fine step.
    task automatic search_case(input int rho_write, input int head_write);
        logic [7:0] gain_read, windows_read, cause;
        real expected, measured, gain_expected, period;
        release_reset();
        repeat (3) @(posedge ref_clk);
        if (rho_write > 0)
            write_register(4'h4, 8'(rho_write));
        if (head_write > 0)
            write_register(4'h5, 8'(head_write));
        wait_lock(8000000.0, locked_at);
        check(locked_at > 0.0, "no lock from cold start");
        read_register(4'h3, gain_read);
        read_register(4'hC, windows_read);
        read_register(4'h7, cause);
        period = 2.0 * (ramp_tap * T_CELL + head_delay) + 128.0 * DT_FINE;
        expected = 8.0 * (ratio * period - REF_PERIOD) / (T_LSB / 2.0);
        measured = real'(dut.logic_top.sequencer.ramp_start);
        gain_expected = 256.0 * ratio * DT_FINE / T_LSB;
        $display("RESULT test=search ratio=%0d lock_ns=%0.1f tap=%0d error=%0.0f expected=%0.1f gain=%0d gain_expected=%0.1f windows=%0d cal_err=%0d cause=%0d",
                 ratio, (locked_at - released) / 1000.0, ramp_tap, measured, expected, gain_read, gain_expected,
                 windows_read, cal_err, cause);
        check(ramp_tap >= 0, "no fine-gain window");
        check(measured - expected <= 0.04 * (expected < 0 ? -expected : expected) + 4.0
              && expected - measured <= 0.04 * (expected < 0 ? -expected : expected) + 4.0,
              $sformatf("search error %0.0f half steps at tap %0d, plant %0.1f", measured, ramp_tap, expected));
        check(gain_read > 0.9 * gain_expected && gain_read < 1.1 * gain_expected,
              $sformatf("GAIN %0d, plant %0.1f", gain_read, gain_expected));
        check(!cal_err && cause == 8'h00, $sformatf("cal_err %0d with cause %02h", cal_err, cause));
        check(windows_read >= 1 && windows_read <= 4, $sformatf("%0d search windows", windows_read));
    endtask

    // back-to-back writes of every writable register, then each read back
    task automatic register_case(input logic [3:0] addresses[], input logic [7:0] values[], input int first_edge);
        logic [7:0] value;
        logic [7:0] expected[16];
        foreach (addresses[k])
            expected[addresses[k]] = values[k];
        // the first write sampled on the given reference edge after release (the transistor runs
        // write from the third)
        #(3333.0);
        release_reset();
        repeat (first_edge - 1) @(posedge ref_clk);
        write_burst(addresses, values);
        // every read is done before tracking moves the restored fine code
        foreach (addresses[k]) begin
            if (addresses[k] == 4'h0)
                continue;
            read_register(addresses[k], value);
            check(value == values[k], $sformatf("register %0h reads %02h after writing %02h", addresses[k], value, values[k]));
        end
        check(dut.logic_top.trim_count == {expected[9][2:0], expected[8]},
              $sformatf("trim count in use %0d", dut.logic_top.trim_count));
        watch_gear();
        released = $realtime;
        wait_lock(4000000.0, locked_at);
        check(locked_at > 0.0 && !cal_err, "no lock after the burst restore");
        check(dut.logic_top.trim_count == {expected[9][2:0], expected[8]}, "trim count lost after the restore");
        $display("RESULT test=registers ratio=%0d order=%0h first=%0d lock_ns=%0.1f trim=%0d", ratio, addresses[0],
                 first_edge, (locked_at - released) / 1000.0, dut.logic_top.trim_count);
    endtask

    // Kp and Ki as the filter applies them, per unit of error at its first update in each gear,
    // against G / K and G / (8 K) in the fast gear and G / (64 K) in the slow one
    localparam real FAST_G = 0.30;
    localparam real SLOW_G = 0.20;
    localparam real GAIN_TOLERANCE = 0.023;

    function automatic real miss(input real value, input real ideal);
        return value > ideal ? value / ideal - 1.0 : 1.0 - value / ideal;
    endfunction

    task automatic gains_case();
        int  checked;
        real worst_proportional, worst_integral, loop_g, ratio_ki, ideal, proportional, integral;
        longint fast_unit, slow_unit;
        real proportional_miss, integral_miss;
        int  worst_proportional_gain, worst_integral_gain;
        bit  seen;
        checked = 0;
        worst_proportional = 0.0;
        worst_integral = 0.0;
        worst_proportional_gain = 0;
        worst_integral_gain = 0;
        release_reset();
        repeat (10) @(posedge ref_clk);
        for (int gain = 8; gain <= 255; gain++) begin
            for (int slow = 0; slow < 2; slow++) begin
                write_register(4'h3, 8'(gain));
                write_register(4'h0, slow ? 8'h03 : 8'h01);
                // the restore's preload first, then its first update
                seen = 1'b0;
                repeat (10) begin
                    @(negedge ref_clk);
                    if (dut.logic_top.loop_filter.preload_held) begin
                        seen = 1'b1;
                        break;
                    end
                end
                check(seen, $sformatf("no preload after a restore at GAIN %0d", gain));
                seen = 1'b0;
                repeat (40) begin
                    @(negedge ref_clk);
                    if (dut.logic_top.loop_filter.update_held && !dut.logic_top.loop_filter.preload_held) begin
                        seen = 1'b1;
                        break;
                    end
                end
                check(seen, $sformatf("no filter update after a restore at GAIN %0d", gain));
                if (!seen)
                    continue;
                check(dut.logic_top.loop_filter.slow_held == slow[0],
                      $sformatf("GAIN %0d: first update in the wrong gear", gain));
                loop_g = slow ? SLOW_G : FAST_G;
                ratio_ki = slow ? 1.0 / 64.0 : 1.0 / 8.0;
                // per unit of error from the terms, which the check of every update holds the filter to
                fast_unit = 0;
                slow_unit = 0;
                for (int j = 0; j < 3; j++) begin
                    fast_unit += term_value(dut.logic_top.fast_terms[j], 1);
                    slow_unit += term_value(dut.logic_top.slow_terms[j], 1);
                end
                proportional = real'((slow ? slow_unit : fast_unit) * 64) / 65536.0;
                integral = real'(slow ? slow_unit : fast_unit * 8) / 65536.0;
                // codes per half step: K = GAIN / 256 is in steps
                ideal = loop_g / (real'(gain) / 256.0) / 2.0;
                proportional_miss = miss(proportional, ideal);
                integral_miss = miss(integral, ideal * ratio_ki);
                if (proportional_miss > worst_proportional) begin
                    worst_proportional = proportional_miss;
                    worst_proportional_gain = gain;
                end
                if (integral_miss > worst_integral) begin
                    worst_integral = integral_miss;
                    worst_integral_gain = gain;
                end
                check(proportional_miss <= GAIN_TOLERANCE,
                      $sformatf("GAIN %0d gear %0d: Kp %f against %f", gain, slow, proportional, ideal));
                check(integral_miss <= GAIN_TOLERANCE,
                      $sformatf("GAIN %0d gear %0d: Ki %f against %f", gain, slow, integral, ideal * ratio_ki));
                checked++;
            end
        end
        $display("RESULT test=gains ratio=%0d checked=%0d kp_worst_pct=%0.3f kp_worst_gain=%0d ki_worst_pct=%0.3f ki_worst_gain=%0d",
                 ratio, checked, 100.0 * worst_proportional, worst_proportional_gain,
                 100.0 * worst_integral, worst_integral_gain);
    endtask

    initial begin
        int drops, slips;
        int loss_cycle = 7;
        int loss_window = 0;
        int gap = 12;
        int rho_write = 0;
        int head_write = 0;
        int start_edge = 28;
        int first_edge = 3;
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("ratio=%d", ratio));
        void'($value$plusargs("test=%s", test));
        void'($value$plusargs("loss_cycle=%d", loss_cycle));
        void'($value$plusargs("loss_window=%d", loss_window));
        void'($value$plusargs("gap=%d", gap));
        void'($value$plusargs("boosted=%d", boosted_closures));
        void'($value$plusargs("boost=%f", boost));
        void'($value$plusargs("head_ps=%f", head_delay));
        void'($value$plusargs("rho=%d", rho_write));
        void'($value$plusargs("head=%d", head_write));
        void'($value$plusargs("start_edge=%d", start_edge));
        void'($value$plusargs("first_edge=%d", first_edge));
        trace = $test$plusargs("trace");
        void'($urandom(seed));
        ref_offset = 1000.0 + $urandom_range(0, 18000);
        start_delay = 100.0 + $urandom_range(0, 3000);
        div_ratio = 4'(ratio);

        if (test == "no_ref") begin
            no_reference_case();
        end else if (test == "ref_race") begin
            reference_race_case(start_edge);
        end else if (test == "early_stop") begin
            early_stop_case(start_edge);
        end else if (test == "search") begin
            search_case(rho_write, head_write);
        end else if (test == "gains") begin
            gains_case();
        end else if (test == "bad_ratio") begin
            release_reset();
            #(2000000.0);
            $display("RESULT test=%s ratio=%0d cal_err=%0d dco_en=%0d lock=%0d", test, ratio, cal_err, dco_en, lock);
            check(cal_err == 1'b1, "cal_err not raised for an invalid ratio");
            check(dco_en == 1'b0, "DCO enabled with an invalid ratio");
        end else if (test == "track_timeout") begin
            // fine gain boost times the calibrated one in tracking, for the first boosted_closures closures
            logic [7:0] cause, status;
            real first_search;
            release_reset();
            first_search = -1.0;
            forever begin
                @(posedge ref_clk);
                #1;
                if (closures == 1 && dut.logic_top.sequencer.state == 4'd3 && first_search < 0.0) begin
                    first_search = $realtime;
                    check(unlocked_cycles == 256, $sformatf("first search after %0d cycles without lock", unlocked_cycles));
                    check(!cal_err, "cal_err raised at the first timeout");
                end
                if (cal_err || lock || $realtime - released > 20000000.0)
                    break;
            end
            read_register(4'h7, cause);
            read_register(4'h6, status);
            $display("RESULT test=track_timeout ratio=%0d boosted=%0d closures=%0d unlocked=%0d lock=%0d cal_err=%0d cause=%0d state=%0d dco_en=%0d at_ns=%0.1f",
                     ratio, boosted_closures, closures, unlocked_cycles, lock, cal_err, cause, status[3:0], dco_en,
                     ($realtime - released) / 1000.0);
            // a boosted closure can still lock, and then must do so within 256 cycles
            if (lock) begin
                check(unlocked_cycles < 256 && !cal_err, "lock after a timeout that should have come");
            end else begin
                check(first_search > 0.0, "no search after the first timeout");
                check(cal_err && cause == 8'h80, $sformatf("cal_err %0d with cause %02h after two timeouts", cal_err, cause));
                check(closures == 2 && unlocked_cycles == 256, "cal_err not at the second timeout");
                check(status[3:0] == 4'd9 && status[5] && !dco_en, "sequencer not stopped after two timeouts");
            end
        end else if (test == "late_gain") begin
            // fine gain raised in tracking once the loop has locked
            logic [7:0] cause;
            int  first_closures;
            real raised, fell;
            release_reset();
            wait_lock(8000000.0, locked_at);
            check(locked_at > 0.0, "no lock from cold start");
            repeat (40) @(posedge ref_clk);
            boosted = 1'b1;
            raised = $realtime;
            first_closures = closures;
            longest_unlocked = 0;
            fell = -1.0;
            while ($realtime - raised < 25000000.0 && !cal_err) begin
                @(posedge ref_clk);
                if (!lock && fell < 0.0)
                    fell = $realtime;
            end
            read_register(4'h7, cause);
            $display("RESULT test=late_gain ratio=%0d boost=%0.1f fell_cycles=%0.0f closures=%0d longest_unlocked=%0d lock=%0d cal_err=%0d cause=%0d end_ns=%0.1f",
                     ratio, boost, fell < 0.0 ? -1.0 : (fell - raised) / REF_PERIOD, closures - first_closures,
                     longest_unlocked, lock, cal_err, cause, ($realtime - raised) / 1000.0);
            check(fell > 0.0, "lock held with the raised gain");
            check(longest_unlocked <= 256, $sformatf("%0d TRACK cycles without lock", longest_unlocked));
            check(cal_err && cause == 8'h80, $sformatf("cal_err %0d with cause %02h", cal_err, cause));
        end else begin
            release_reset();
            if (rho_write > 0) begin
                repeat (3) @(posedge ref_clk);
                write_register(4'h4, 8'(rho_write));
            end
            if (test == "search_loss")
                search_loss_case(loss_cycle, loss_window, gap);
            wait_lock(8000000.0, locked_at);
            check(locked_at > 0.0, "no lock from cold start");
            if (test == "search_loss") begin
                logic [7:0] cause;
                read_register(4'h7, cause);
                check(!cal_err && cause == 8'h00, $sformatf("cal_err %0d with cause %02h after a loss in the search", cal_err, cause));
            end else begin
                check(cal_err == 1'b0, "cal_err raised in a cold start");
            end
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
                lock_fell = -1.0;
                while ($realtime - stopped < 2000000.0)
                    @(posedge dco);
                dropped = lock_fell;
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

            if (test == "registers") begin
                logic [7:0] lo, hi;
                logic [10:0] trim;
                read_register(4'h1, saved_tap);
                read_register(4'h2, saved_fine);
                read_register(4'h3, saved_gain);
                read_register(4'h8, lo);
                read_register(4'h9, hi);
                // low bytes differ from those of the reset value 667 and the measured count, and
                // the second high byte too, so a byte merged with a stale count shows in either order
                trim = {hi[2:0], lo} - 11'd29;
                register_case('{4'h1, 4'h2, 4'h3, 4'h4, 4'h5, 4'h8, 4'h9, 4'h0},
                              '{saved_tap, saved_fine, saved_gain, 8'd37, 8'd61, trim[7:0], {5'd0, trim[10:8]}, 8'h01},
                              first_edge);
                if (first_edge == 3) begin
                    trim = {hi[2:0], lo} - 11'd200;
                    register_case('{4'h9, 4'h8, 4'h5, 4'h4, 4'h3, 4'h2, 4'h1, 4'h0},
                                  '{{5'd0, trim[10:8]}, trim[7:0], 8'd66, 8'd43, saved_gain + 8'd1, saved_fine - 8'd1,
                                    saved_tap, 8'h01}, first_edge);
                end
            end
        end

        $display("RESULT test=filter ratio=%0d updates=%0d misses=%0d pinned=%0d gear_changes=%0d",
                 ratio, filter_updates, filter_misses, filter_pinned, filter_gear_changes);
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

    // the gain sweep runs about 500 restores
    initial begin
        string name;
        if ($value$plusargs("test=%s", name) && name == "gains")
            #(400000000.0);
        else
            #(30000000.0);
        $display("FAIL timeout");
        $display("DONE failures=%0d", failures + 1);
        $finish;
    end

endmodule
