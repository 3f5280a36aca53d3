module rangecount_sequencer #(
    parameter int TAPS = 30
) (
    input  wire         ref_clk,
    input  wire         rst_n,

    input  wire  [3:0]  ratio,
    input  wire         ratio_valid,
    input  wire         ratio_changed,

    input  wire         restore,
    input  wire         restore_slow,
    input  wire         recalibrate,
    input  wire  [7:0]  restore_tap,
    input  wire  [7:0]  restore_fine,
    input  wire  [7:0]  restore_gain,
    input  wire  [7:0]  rho,
    input  wire  [7:0]  head,
    input  wire  [10:0] trim_count,
    input  wire         port_busy,

    input  wire  [10:0] window,
    input  wire signed [12:0] phase,
    input  wire  [2:0]  divided_edges,
    input  wire         lost_seen,
    input  wire         slip,
    input  wire         locked,
    input  wire  [7:0]  level,

    output logic        dco_en,
    output logic        div_restart,
    output logic        trim_request,
    output logic        trim_load,
    output logic [7:0]  tap,
    output logic [7:0]  gain,
    output logic [2:0][5:0] fast_terms,
    output logic [2:0][5:0] slow_terms,
    output logic [7:0]  step_codes,
    output logic        cal_err,
    output logic [7:0]  cause,
    output logic [3:0]  state,
    output logic [2:0]  windows,
    output logic [7:0]  seed,

    output logic        preload,
    output logic [7:0]  preload_code,
    output logic        update,
    output logic        slow_gear,
    output logic        gear_change,
    output logic        step_down,
    output logic        step_up,
    output logic        tracking,
    output logic        lock_clear
);

    localparam logic [3:0] IDLE   = 4'd0;
    localparam logic [3:0] TRIM   = 4'd1;
    localparam logic [3:0] SEED   = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] RAMP   = 4'd4;
    localparam logic [3:0] SOLVE  = 4'd5;
    localparam logic [3:0] CLOSE  = 4'd6;
    localparam logic [3:0] TRACK  = 4'd7;
    localparam logic [3:0] HOLD   = 4'd8;
    localparam logic [3:0] FAULT  = 4'd9;

    localparam logic [7:0] LAST_TAP = 8'(TAPS - 1);
    localparam logic [7:0] MID_CODE = 8'd128;
    localparam logic [7:0] RAMP_STEP = 8'd64;

    localparam int TRIM_MIN = 200;
    localparam int TRIM_MAX = 1700;
    localparam int FAST_CYCLES = 40;
    localparam int FIRST_READ = 2;

    // error causes
    localparam int CAUSE_TRIM      = 0;
    localparam int CAUSE_RANGE     = 1;
    localparam int CAUSE_EDGES     = 2;
    localparam int CAUSE_CONVERGE  = 3;
    localparam int CAUSE_GAIN      = 4;
    localparam int CAUSE_RATIO     = 5;
    localparam int CAUSE_REFERENCE = 6;
    localparam int CAUSE_TRACK     = 7;

    // cycles without lock, from the closure or from a fall of lock, before the search runs again
    localparam int TRACK_LIMIT = 256;

    logic [4:0]  cycle;
    logic [7:0]  track_cycle;
    logic [6:0]  edges;
    logic signed [12:0] previous;
    logic signed [16:0] drift;
    logic signed [19:0] ramp_start;
    logic        trimmed;
    logic        restoring;
    logic        slow_start;
    logic        seeding;
    logic [3:0]  hold_off;
    logic [4:0]  pinned;
    logic [7:0]  unlocked;
    logic        was_locked;
    logic        timed_out;
    logic        window_ended;
    logic [3:0]  window_state;
    logic [7:0]  window_tap;
    logic [2:0]  window_count;
    logic        window_error;
    logic [7:0]  window_cause;
    logic [1:0]  extra;
    logic        moved;
    logic [7:0]  last_tap;
    logic signed [19:0] last_error;

    // Window measurement: eight wrapped phase differences after a divider restart. The phase
    // comes from the falling edge, so each sum that takes it is formed side by side from the
    // rising edge's registers, and the wrap only selects.
    logic signed [13:0] period;
    logic signed [16:0] drift_base;
    logic signed [16:0] drift_total;
    logic [6:0]         edges_total;
    logic               above;
    logic               below;
    logic               unchanged;
    always_comb begin
        period      = $signed({3'b000, trim_count});
        drift_base  = drift - 17'(previous);
        above       = 15'(phase) > 15'(previous) + 15'(period);
        below       = 15'(phase) < 15'(previous) - 15'(period);
        unchanged   = phase == previous || (above && 15'(phase) == 15'(previous) + 15'(2 * period))
                   || (below && 15'(phase) == 15'(previous) - 15'(2 * period));
        if (above)
            drift_total = drift_base - 17'(2 * period) + 17'(phase);
        else if (below)
            drift_total = drift_base + 17'(2 * period) + 17'(phase);
        else
            drift_total = drift_base + 17'(phase);
        edges_total = cycle > 5'd12 ? edges : edges + 7'(divided_edges);
    end

    // A reference-first TDC window that grows past the falling-edge read closes after it, so the
    // last window is read twice. Each such repeat of a long window adds a cycle to the window,
    // which keeps eight real differences in the drift.
    logic repeated;
    logic window_last;
    logic judging;
    always_comb begin
        repeated    = cycle > 5'd4 && unchanged && $signed({phase, 1'b0}) > period && extra != 2'd3;
        window_last = cycle == 5'd12 + 5'(extra) && !repeated;
    end

    // Frequency error of the window in half steps over eight cycles, judged on the edge after
    // the window's last reading from the registered drift and edge count. The error from the
    // edge count alone is registered with the count, and rho N (2k - 1) when the window starts.
    logic signed [19:0] counted_error;
    logic [19:0]        counted_size;
    logic [6:0]         edge_offset;
    assign edge_offset = edges_total < 7'd8 ? 7'd8 - edges_total : edges_total - 7'd8;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            counted_error <= '0;
            counted_size  <= '0;
        end else begin
            counted_error <= (20'sd8 - $signed({13'd0, edges_total})) * $signed({8'd0, trim_count, 1'b0});
            counted_size  <= 20'(edge_offset) * {8'd0, trim_count, 1'b0};
        end
    end

    logic               counted;
    logic signed [19:0] error;
    logic [19:0]        error_size;
    logic [6:0][16:0]   tap_bounds;
    logic [2:0]         tap_steps;
    logic               end_accept;
    always_comb begin
        counted     = edges <= 7'd5 || edges >= 7'd11;
        error       = counted ? counted_error : 20'(drift);
        error_size  = counted ? counted_size : drift < 0 ? 20'(-drift) : 20'(drift);
        tap_steps   = '0;
        for (int k = 1; k < 8; k++)
            if ({error_size, 1'b0} >= 21'(tap_bounds[k - 1]))
                tap_steps = 3'(k);
        end_accept  = 23'({error_size, 3'b000}) <= 23'(tap_bounds[2]);
    end

    // A target near the midpoint of two taps can read just over half a step from both, because
    // RHO only estimates the tap step. A move straight back to the previous window's tap ends the
    // search at whichever of the two read the smaller error.
    logic        bounce;
    logic        go_back;
    logic [19:0] last_size;
    always_comb begin
        last_size = last_error < 0 ? 20'(-last_error) : 20'(last_error);
        bounce    = moved && tap_steps == 3'd1
                 && (error > 0 ? tap == last_tap + 8'd1 : tap + 8'd1 == last_tap);
        go_back   = bounce && last_size < error_size;
    end

    // fine gain in 1/256 step per code per cycle from two ramps 64 codes apart
    logic signed [19:0] ramp_change;
    logic [19:0]        gain_raw;
    always_comb begin
        if (ramp_start > 0)
            ramp_change = ramp_start - 20'(drift);
        else
            ramp_change = 20'(drift) - ramp_start;
        gain_raw = 20'(ramp_change + 20'sd2) >> 2;
    end

    // seed tap, (8C - 4 N head) / (N rho) rounded
    logic [15:0] seed_denominator;
    logic [23:0] seed_offset;
    logic [23:0] seed_numerator;
    always_comb begin
        seed_denominator = 16'(rho) * 16'(ratio);
        seed_offset      = 24'(head) * 24'(ratio) * 24'd4;
        if ({10'd0, trim_count, 3'b000} > seed_offset)
            seed_numerator = {10'd0, trim_count, 3'b000} - seed_offset + 24'(seed_denominator >> 1);
        else
            seed_numerator = '0;
    end

    logic        divide_start;
    logic [23:0] divide_numerator;
    logic [15:0] divide_denominator;
    logic        divide_busy;
    logic [17:0] quotient;

    rangecount_divide divide (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .busy        (divide_busy),
        .quotient    (quotient)
    );

    // Loop coefficients from the reciprocal 2^20 / gain. The products are registered every
    // cycle, because the quotient, rho N and the ramp are steady for several cycles before the
    // solve takes them.
    logic [11:0] rho_ratio;
    logic [29:0] step_product;
    logic [19:0] ramp_size;
    logic [35:0] offset_product;
    logic [8:0]  code_offset;
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rho_ratio    <= '0;
            step_product <= '0;
            ramp_size    <= '0;
            code_offset  <= '0;
        end else begin
            rho_ratio    <= 12'(rho) * 12'(ratio);
            ramp_size    <= ramp_start < 0 ? 20'(-ramp_start) : 20'(ramp_start);
            step_product <= 30'(rho_ratio) * 30'(quotient);
            code_offset  <= (offset_product >> 16) > 36'd255 ? 9'd255 : 9'(offset_product >> 16);
        end
    end

    logic signed [10:0] predicted;
    always_comb begin
        offset_product = 36'(ramp_size) * 36'(quotient);
        if (ramp_start > 0)
            predicted = 11'sd128 - $signed({2'b00, code_offset});
        else
            predicted = 11'sd128 + $signed({2'b00, code_offset});
    end

    // Kp as three signed shifts in 1/1024 code per half step, one term a cycle once the
    // reciprocal is ready, each the power of two nearest to what is left. The targets,
    // 2 G R with four fraction bits, are G = 0.30 for the fast gear and 0.20 for the slow one.
    // Terms below 1/1024 are dropped, so that Ki = Kp / 64 stays a shift too. What is left is
    // kept as a sign and a size, so a term is taken off with no subtraction: rounding down
    // clears the leading one, and rounding up leaves the complement below the next power with
    // the sign flipped.
    localparam int TERM_FRACTION = 4;

    function automatic logic [26:0] nearest_term(input logic negative, input logic [19:0] size);
        logic [4:0]  leading;
        logic        up;
        logic [4:0]  power;
        logic [19:0] mask;
        leading = '0;
        for (int b = 1; b < 20; b++)
            if (size[b])
                leading = 5'(b);
        up    = leading != 5'd0 && size[leading - 5'd1];
        power = leading + {4'd0, up};
        mask  = (20'd2 << leading) - 20'd1;
        if (power < 5'(TERM_FRACTION))
            return {6'd0, negative, size};
        if (up)
            return {1'b1, negative, 4'(power - 5'(TERM_FRACTION)), !negative, (~size + 20'd1) & mask};
        return {1'b1, negative, 4'(power - 5'(TERM_FRACTION)), negative, size & ~(20'd1 << leading)};
    endfunction

    logic [19:0] fast_target;
    logic [19:0] slow_target;
    logic        fast_negative;
    logic        slow_negative;
    logic [19:0] fast_left;
    logic [19:0] slow_left;
    logic [26:0] fast_next;
    logic [26:0] slow_next;
    logic [1:0]  term_count;
    logic        terms_ready;
    logic        targets_ready;

    // the targets are registered, so the terms start a cycle after the quotient is ready
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            fast_target   <= '0;
            slow_target   <= '0;
            targets_ready <= 1'b0;
        end else begin
            fast_target   <= 20'((30'(quotient) * 30'd2458) >> 12);
            slow_target   <= 20'((30'(quotient) * 30'd1638) >> 12);
            targets_ready <= !divide_busy;
        end
    end

    always_comb begin
        fast_next   = term_count == 2'd0 ? nearest_term(1'b0, fast_target) : nearest_term(fast_negative, fast_left);
        slow_next   = term_count == 2'd0 ? nearest_term(1'b0, slow_target) : nearest_term(slow_negative, slow_left);
    end
    assign terms_ready = term_count == 2'd3;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            term_count    <= '0;
            fast_negative <= 1'b0;
            slow_negative <= 1'b0;
            fast_left     <= '0;
            slow_left     <= '0;
            fast_terms    <= '0;
            slow_terms    <= '0;
        end else if (state != SOLVE || seeding || cycle < 5'd2 || divide_busy || !targets_ready) begin
            term_count <= '0;
        end else if (!terms_ready) begin
            fast_terms[term_count] <= fast_next[26:21];
            slow_terms[term_count] <= slow_next[26:21];
            {fast_negative, fast_left} <= fast_next[20:0];
            {slow_negative, slow_left} <= slow_next[20:0];
            term_count <= term_count + 2'd1;
        end
    end
    logic [7:0] restore_tap_clamped;
    assign restore_tap_clamped = restore_tap > LAST_TAP ? LAST_TAP : restore_tap;

    // tracking controls
    assign tracking    = state == TRACK && track_cycle >= 8'(FIRST_READ);
    assign update      = tracking;
    assign slow_gear   = slow_start || track_cycle >= 8'(FIRST_READ + FAST_CYCLES);
    assign gear_change = tracking && !slow_start && track_cycle == 8'(FIRST_READ + FAST_CYCLES);
    assign step_down   = tracking && hold_off == 4'd0 && level < 8'd8 && tap != 8'd0;
    assign step_up     = tracking && hold_off == 4'd0 && level > 8'd247 && tap != LAST_TAP;

    logic pinned_now;
    assign pinned_now = (level == 8'd0 && tap == 8'd0) || (level == 8'd255 && tap == LAST_TAP);

    logic lock_fell;
    logic track_timeout;
    assign lock_fell     = was_locked && !locked;
    assign track_timeout = !locked && unlocked == 8'(TRACK_LIMIT - 1);

    // The trim count lives in the register block, which takes the window at the end of the trim.
    // The load waits while the register port writes, so a restore burst whose CTRL write comes
    // after the trim still finds its own TRIM bytes, whole.
    assign trim_load = state == TRIM && cycle == 5'd3 && !port_busy && !ratio_changed
                    && !(restore && ratio_valid) && !(recalibrate && ratio_valid);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            cycle              <= '0;
            track_cycle        <= '0;
            edges              <= '0;
            previous           <= '0;
            drift              <= '0;
            ramp_start         <= '0;
            trimmed            <= 1'b0;
            restoring          <= 1'b0;
            slow_start         <= 1'b0;
            seeding            <= 1'b0;
            hold_off           <= '0;
            pinned             <= '0;
            unlocked           <= '0;
            was_locked         <= 1'b0;
            timed_out          <= 1'b0;
            window_ended       <= 1'b0;
            judging            <= 1'b0;
            tap_bounds         <= '0;
            window_state       <= SEARCH;
            window_tap         <= '0;
            window_count       <= '0;
            window_error       <= 1'b0;
            window_cause       <= '0;
            extra              <= '0;
            moved              <= 1'b0;
            last_tap           <= '0;
            last_error         <= '0;
            dco_en             <= 1'b0;
            div_restart        <= 1'b0;
            trim_request       <= 1'b0;
            tap                <= '0;
            gain               <= '0;
            step_codes         <= '0;
            cal_err            <= 1'b0;
            cause              <= '0;
            windows            <= '0;
            seed               <= '0;
            preload            <= 1'b0;
            preload_code       <= MID_CODE;
            divide_start       <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= '0;
            lock_clear         <= 1'b0;
        end else begin
            cycle        <= cycle == 5'd31 ? cycle : cycle + 5'd1;
            preload      <= 1'b0;
            divide_start <= 1'b0;
            lock_clear   <= 1'b0;
            window_ended <= 1'b0;
            judging      <= 1'b0;

            if (ratio_changed) begin
                cal_err      <= !ratio_valid;
                cause        <= ratio_valid ? 8'd0 : 8'd1 << CAUSE_RATIO;
                dco_en       <= 1'b0;
                div_restart  <= 1'b0;
                trim_request <= 1'b0;
                lock_clear   <= 1'b1;
                preload      <= 1'b1;
                preload_code <= MID_CODE;
                slow_start   <= 1'b0;
                timed_out    <= 1'b0;
                cycle        <= '0;
                state        <= !ratio_valid ? HOLD : trimmed ? SEED : TRIM;
            end else if (restore && ratio_valid) begin
                cal_err            <= 1'b0;
                cause              <= '0;
                restoring          <= 1'b1;
                slow_start         <= restore_slow;
                timed_out          <= 1'b0;
                seeding            <= 1'b0;
                tap                <= restore_tap_clamped;
                gain               <= restore_gain;
                // the DCO starts when the loop closes, after the gains are solved
                dco_en             <= 1'b0;
                div_restart        <= 1'b0;
                trim_request       <= 1'b0;
                lock_clear         <= 1'b1;
                preload            <= 1'b1;
                preload_code       <= restore_fine;
                divide_start       <= 1'b1;
                divide_numerator   <= 24'd1 << 20;
                divide_denominator <= 16'(restore_gain);
                cycle              <= '0;
                if (restore_gain < 8'd8) begin
                    cal_err <= 1'b1;
                    cause   <= 8'd1 << CAUSE_GAIN;
                    dco_en  <= 1'b0;
                    state   <= FAULT;
                end else begin
                    state   <= SOLVE;
                end
            end else if (recalibrate && ratio_valid) begin
                cal_err      <= 1'b0;
                cause        <= '0;
                dco_en       <= 1'b0;
                div_restart  <= 1'b0;
                lock_clear   <= 1'b1;
                slow_start   <= 1'b0;
                timed_out    <= 1'b0;
                cycle        <= '0;
                state        <= TRIM;
            end else if (lost_seen && (state == SEARCH || state == RAMP || window_ended)) begin
                // A window that ended in the cycle before may have used a phase read across the
                // gap, so its decision is undone and that window is run again. The calibration
                // recovers, so cal_err is left as it was before the window.
                cycle   <= '0;
                if (window_ended) begin
                    dco_en  <= 1'b1;
                    tap     <= window_tap;
                    windows <= window_count;
                    state   <= window_state;
                    cal_err <= window_error;
                    cause   <= window_cause;
                    if (window_state == SEARCH) begin
                        preload      <= 1'b1;
                        preload_code <= MID_CODE;
                    end
                end
            end else begin
                case (state)
                    // the first ratio is accepted a few cycles after reset
                    IDLE: begin
                        if (cycle == 5'd6) begin
                            cycle <= '0;
                            state <= ratio_valid ? TRIM : HOLD;
                            if (!ratio_valid) begin
                                cal_err <= 1'b1;
                                cause   <= 8'd1 << CAUSE_RATIO;
                            end
                        end
                    end

                    // one reference period counted on the TDC ring
                    TRIM: begin
                        trim_request <= cycle < 5'd2;
                        if (cycle == 5'd3 && port_busy) begin
                            cycle <= cycle;
                        end else if (cycle == 5'd3) begin
                            if (window < 11'(TRIM_MIN) || window > 11'(TRIM_MAX)) begin
                                cal_err <= 1'b1;
                                cause   <= 8'd1 << CAUSE_TRIM;
                                state   <= FAULT;
                            end else begin
                                trimmed <= 1'b1;
                                cycle   <= '0;
                                state   <= SEED;
                            end
                        end
                    end

                    SEED: begin
                        seeding            <= 1'b1;
                        restoring          <= 1'b0;
                        divide_start       <= 1'b1;
                        divide_numerator   <= seed_numerator;
                        divide_denominator <= seed_denominator;
                        cycle              <= '0;
                        state              <= SOLVE;
                    end

                    // a search closes the loop in the fast gear, even after a slow restore
                    SEARCH, RAMP: begin
                        slow_start  <= 1'b0;
                        div_restart <= cycle == 5'd0;
                        if (cycle == 5'd0) begin
                            window_state <= state;
                            window_tap   <= tap;
                            window_count <= windows;
                            window_error <= cal_err;
                            window_cause <= cause;
                            if (windows == 3'd0)
                                moved <= 1'b0;
                        end
                        if (cycle == 5'd0) begin
                            for (int k = 1; k < 8; k++)
                                tap_bounds[k - 1] <= 17'(2 * k - 1) * 17'({rho_ratio, 1'b0});
                        end
                        if (cycle == 5'd4) begin
                            previous <= phase;
                            drift    <= '0;
                            edges    <= '0;
                            extra    <= '0;
                        end else if (cycle > 5'd4 && !judging) begin
                            previous <= phase;
                            drift    <= drift_total;
                            edges    <= edges_total;
                            if (repeated)
                                extra <= extra + 2'd1;
                        end

                        // A loss seen after the window's last reading undoes its decision, as
                        // the decision itself waits for the next edge.
                        judging      <= window_last;
                        window_ended <= window_last;
                        if (judging) begin
                            cycle        <= '0;
                            if (edges == 7'd0) begin
                                cal_err <= 1'b1;
                                cause   <= 8'd1 << CAUSE_EDGES;
                                dco_en  <= 1'b0;
                                state   <= FAULT;
                            end else if (state == RAMP) begin
                                gain <= gain_raw > 20'd255 ? 8'd255 : 8'(gain_raw);
                                if (ramp_change < 20'sd32 || gain_raw > 20'd255) begin
                                    cal_err <= 1'b1;
                                    cause   <= 8'd1 << CAUSE_GAIN;
                                    dco_en  <= 1'b0;
                                    state   <= FAULT;
                                end else begin
                                    divide_start       <= 1'b1;
                                    divide_numerator   <= 24'd1 << 20;
                                    divide_denominator <= 16'(gain_raw);
                                    state              <= SOLVE;
                                end
                            end else begin
                                windows <= windows + 3'd1;
                                if (go_back) begin
                                    tap          <= last_tap;
                                    ramp_start   <= last_error;
                                    preload      <= 1'b1;
                                    preload_code <= last_error > 0 ? MID_CODE - RAMP_STEP : MID_CODE + RAMP_STEP;
                                    state        <= RAMP;
                                end else if (tap_steps == 3'd0 || bounce
                                        || (error > 0 && tap == 8'd0 && end_accept)
                                        || (error < 0 && tap == LAST_TAP && end_accept)) begin
                                    ramp_start   <= error;
                                    preload      <= 1'b1;
                                    preload_code <= error > 0 ? MID_CODE - RAMP_STEP : MID_CODE + RAMP_STEP;
                                    state        <= RAMP;
                                end else if ((error > 0 && tap == 8'd0) || (error < 0 && tap == LAST_TAP)) begin
                                    cal_err <= 1'b1;
                                    cause   <= 8'd1 << CAUSE_RANGE;
                                    dco_en  <= 1'b0;
                                    state   <= FAULT;
                                end else if (windows == 3'd3) begin
                                    cal_err <= 1'b1;
                                    cause   <= 8'd1 << CAUSE_CONVERGE;
                                    dco_en  <= 1'b0;
                                    state   <= FAULT;
                                end else begin
                                    moved      <= 1'b1;
                                    last_tap   <= tap;
                                    last_error <= error;
                                    if (error > 0)
                                        tap <= tap > 8'(tap_steps) ? tap - 8'(tap_steps) : 8'd0;
                                    else
                                        tap <= tap + 8'(tap_steps) > LAST_TAP ? LAST_TAP : tap + 8'(tap_steps);
                                end
                            end
                        end
                    end

                    SOLVE: begin
                        if (lost_seen && restoring) begin
                            cal_err <= 1'b1;
                            cause   <= cause | (8'd1 << CAUSE_REFERENCE);
                        end
                        if (cycle >= 5'd2 && !divide_busy && (seeding || terms_ready)) begin
                            cycle <= '0;
                            if (seeding) begin
                                seeding      <= 1'b0;
                                seed         <= quotient > 18'(LAST_TAP) ? LAST_TAP : 8'(quotient);
                                tap          <= quotient > 18'(LAST_TAP) ? LAST_TAP : 8'(quotient);
                                windows      <= '0;
                                dco_en       <= 1'b1;
                                preload      <= 1'b1;
                                preload_code <= MID_CODE;
                                state        <= SEARCH;
                            end else begin
                                step_codes <= (step_product >> 15) > 30'd255 ? 8'd255 : 8'(step_product >> 15);
                                preload    <= 1'b1;
                                if (restoring)
                                    preload_code <= restore_fine;
                                else if (predicted < 0)
                                    preload_code <= 8'd0;
                                else if (predicted > 11'sd255)
                                    preload_code <= 8'd255;
                                else
                                    preload_code <= 8'(predicted);
                                restoring <= 1'b0;
                                dco_en    <= 1'b1;
                                state     <= CLOSE;
                            end
                        end
                    end

                    // preloaded code, then the divider restarts on a reference edge
                    CLOSE: begin
                        div_restart <= cycle == 5'd0;
                        if (lost_seen) begin
                            cal_err <= 1'b1;
                            cause   <= cause | (8'd1 << CAUSE_REFERENCE);
                        end
                        if (cycle == 5'd1) begin
                            track_cycle <= '0;
                            hold_off    <= '0;
                            pinned      <= '0;
                            unlocked    <= '0;
                            was_locked  <= 1'b0;
                            state       <= TRACK;
                        end
                    end

                    TRACK: begin
                        track_cycle <= track_cycle == 8'd255 ? track_cycle : track_cycle + 8'd1;
                        if (step_down || step_up) begin
                            tap      <= step_down ? tap - 8'd1 : tap + 8'd1;
                            hold_off <= 4'd15;
                        end else if (hold_off != 4'd0) begin
                            hold_off <= hold_off - 4'd1;
                        end
                        pinned <= tracking && pinned_now ? (pinned == 5'd31 ? pinned : pinned + 5'd1) : 5'd0;

                        // a tap step or a fall of lock runs the fast gear again
                        if (step_down || step_up || lock_fell) begin
                            track_cycle <= 8'(FIRST_READ);
                            slow_start  <= 1'b0;
                        end

                        // cycles without lock since the closure or the last fall of lock
                        was_locked <= locked;
                        unlocked   <= locked ? '0 : unlocked + 8'd1;
                        if (locked)
                            timed_out <= 1'b0;

                        if (lost_seen) begin
                            cal_err    <= 1'b1;
                            cause      <= cause | (8'd1 << CAUSE_REFERENCE);
                            lock_clear <= 1'b1;
                        end

                        // a first timeout searches again as a slip does, a second one is an error
                        if (track_timeout && timed_out) begin
                            cal_err    <= 1'b1;
                            cause      <= cause | (8'd1 << CAUSE_TRACK);
                            lock_clear <= 1'b1;
                            dco_en     <= 1'b0;
                            state      <= FAULT;
                        end else if (slip || pinned == 5'd16 || track_timeout) begin
                            timed_out    <= timed_out | track_timeout;
                            lock_clear   <= 1'b1;
                            windows      <= '0;
                            preload      <= 1'b1;
                            preload_code <= MID_CODE;
                            cycle        <= '0;
                            state        <= SEARCH;
                        end
                    end

                    HOLD: begin
                        dco_en <= 1'b0;
                    end

                    default: begin
                        dco_en      <= 1'b0;
                        div_restart <= 1'b0;
                    end
                endcase
            end
        end
    end

endmodule
