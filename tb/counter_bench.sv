// Self-checking bench of tick_counter around the model's clock source.
//
// fptat comes from kalvin_tick_fptat (model/kalvin_tick_model.sv) over a temperature profile
// (0 C, steps of 17.5 C to 70 C, a slow ramp back to 0 C) at 1.62, 1.8 and 1.98 V, or from the bench itself (held low or high for a dead VCO, and a
// clock of its own for the VCO ceiling, the N/8 bound and counts one apart). The bench counts
// the fptat edges itself and checks, at every clk_ref cycle:
//   - each window's count against the edges it counted over the same window (the N cycles of
//     clk_ref, 4N in test mode, that end at the valid pulse, seen through the two-flop
//     synchroniser), within the Gray sampling's +-1, saturating at 65535;
//   - valid: one cycle, windows back to back, a window of 4N with tm high;
//   - lock against the rule, from the counts the counter reports: raised when this count and the
//     previous valid one in the same mode differ by at most one and both lie between N/8 and
//     saturation; dropped when that fails, at reset and at a change of tm;
//   - a change of tm clears count, valid and lock and restarts the window, and the count before
//     it never takes part in a lock decision;
//   - reset, asserted in the middle of a window, clears count, valid and lock at once;
//   - count held between windows, no unknown output, and no missing window while fptat runs.
// Coverage that the lock rule needs (lock on counts one apart, refusals below N/8 and at
// saturation, both tm edges from lock, reset from lock) must be met, or it counts as failures.
// The last line is "failures = N".

`timescale 1ns / 1ps

module counter_bench;

    parameter int WINDOW_LOG2  = 14;
    parameter int HOLD_WINDOWS = 3;    // windows at each step of the profile
    parameter int RAMP_WINDOWS = 8;    // windows of the slow ramp from 70 C back to 0 C
    parameter int ALL_SUPPLIES = 1;    // the profile at 1.62, 1.8 and 1.98 V, or at 1.8 V alone
    parameter real STEP_C      = 17.5; // temperature steps of the profile
    parameter int USE_MODEL    = 1;    // 0: a 280 kHz bench clock stands for the model (no profile)
    // sections of the run
    parameter int PROFILE      = 1;    // temperature profile, from the model
    parameter int MODES        = 1;    // both tm edges from lock, a tm pulse, reset mid-window
    parameter int DEAD_VCO     = 1;    // fptat held low and high, tm toggled at count 0, reset
    parameter int CLOCKS       = 1;    // DR-5's cases, the VCO ceiling, the N/8 bound, saturation

    localparam int N        = 1 << WINDOW_LOG2;
    localparam int HISTORY  = 1 << (WINDOW_LOG2 + 3);
    localparam int SLACK    = 64;      // cycles for the synchronisers after a restart
    localparam bit CAN_SATURATE = (4 * N * 3 > 65535);   // 3 MHz over a test-mode window

    // sources of fptat
    localparam int MODEL = 0, HELD_LOW = 1, HELD_HIGH = 2, BENCH = 3;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        tm = 1'b0;
    logic        fptat;
    logic [15:0] count;
    logic        valid;
    logic        lock;

    tick_counter #(.WINDOW_LOG2(WINDOW_LOG2)) dut (.*);

    always #500 clk_ref = ~clk_ref;

    // the model's clock source
    real  temp_c = 27.0;
    real  vdd = 1.8;
    logic model_clk;

    // The model costs about 55 CPU seconds per simulated second (each half period evaluates
    // its fPTAT), and it runs whether or not the bench listens to it, so runs without the
    // profile can put a plain 280 kHz clock in its place.
    if (USE_MODEL) begin : with_model
`ifdef MODEL_PARAMS
        kalvin_tick_fptat #(.PARAMS(`MODEL_PARAMS)) model (
            .temp_c(temp_c), .vdd(vdd), .fptat(model_clk));
`else
        kalvin_tick_fptat model (.temp_c(temp_c), .vdd(vdd), .fptat(model_clk));
`endif
    end else begin : without_model
        initial forever begin
            model_clk = 1'b1;
            #1530.6;
            model_clk = 1'b0;
            #2040.8;
        end
    end

    // the bench's own clock, 3:4 duty as the ring's
    real  bench_period_ns = 100000.0;
    logic bench_clk = 1'b0;
    initial forever begin
        bench_clk = 1'b1;
        #(bench_period_ns * 3.0 / 7.0);
        bench_clk = 1'b0;
        #(bench_period_ns * 4.0 / 7.0);
    end

    int source = MODEL;
    assign fptat = (source == MODEL)    ? model_clk :
                   (source == HELD_LOW)  ? 1'b0 :
                   (source == HELD_HIGH) ? 1'b1 : bench_clk;

    // the bench's own count of fptat edges, and its value at every clk_ref edge
    int edges = 0;
    always @(posedge fptat) edges = edges + 1;

    int cycle = 0;     // clk_ref rising edges so far; edge k is the (k+1)th
    int history [0:HISTORY-1];
    always @(posedge clk_ref) begin
        history[cycle % HISTORY] = edges;
        cycle = cycle + 1;
    end

    // failures, checks and coverage
    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.3f us (cycle %0d): %s", $realtime / 1000.0, cycle, what);
        else if (failures == 41)
            $display("(further failures not printed)");
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) fail(what);
    endtask

    int cover_windows = 0;          // windows whose count was checked
    int cover_test_windows = 0;     // of them, in test mode
    int cover_lock_raised = 0;      // lock rose at a window's end
    int cover_lock_one_apart = 0;   // lock held or raised on counts that differ by exactly one
    int cover_lock_disagree = 0;    // lock refused: counts in range but more than one apart
    int cover_below_least = 0;      // lock refused: counts within one but one below N/8
    int cover_saturated = 0;        // lock refused: counts within one but one saturated
    int cover_fresh_agree = 0;      // first window after a restart agrees with the count before it
    int cover_tm_rise_locked = 0;
    int cover_tm_fall_locked = 0;
    int cover_reset_locked = 0;
    int cover_dead = 0;             // windows with no fptat edge

    // the bench's state of the counter
    bit in_reset = 1'b1;
    bit lock_exp = 1'b0;
    bit prev_ok = 1'b0;             // the previous count may take part in a lock decision
    int prev_count = 0;
    int count_held = 0;
    bit have_last_valid = 1'b0;
    int last_valid_cycle = 0;
    int restart_cycle = 0;          // cycle of the last tm change or reset release
    bit restart_is_tm = 1'b0;
    int grace_until = 0;            // lock and count may lag a tm change until this cycle
    bit clear_pending = 1'b0;
    int last_event = 0;             // for the missing-window watchdog
    bit alive = 1'b1;               // fptat runs
    int before_restart_count = -1;  // last count before the restart, for cover_fresh_agree
    bit first_after_restart = 1'b0;

    bit rule_valid = 1'b0;          // the last lock decision, for messages
    int rule_previous = 0, rule_count = 0, rule_least = 0;

    bit valid_was = 1'b0;
    bit lock_bad = 1'b0;
    bit count_bad = 1'b0;
    bit unknown_bad = 1'b0;

    function automatic int window_length();
        return tm ? 4 * N : N;
    endfunction

    function automatic bit in_range(input int value, input int least);
        return value >= least && value != 65535;
    endfunction

    function automatic int saturate(input int value);
        return value > 65535 ? 65535 : (value < 0 ? 0 : value);
    endfunction

    always @(negedge clk_ref) begin
        if (!in_reset) begin
            if ((^{count, valid, lock}) === 1'bx) begin
                if (!unknown_bad)
                    fail($sformatf("unknown output: count %h valid %b lock %b", count, valid, lock));
                unknown_bad = 1'b1;
            end else begin
                unknown_bad = 1'b0;
            end

            if (clear_pending && cycle >= grace_until) begin
                clear_pending = 1'b0;
                check(count === 16'd0 && lock === 1'b0 && valid === 1'b0,
                      $sformatf("tm change: count %0d valid %b lock %b, expected all clear",
                                count, valid, lock));
            end

            if (valid === 1'b1) begin : window_end
                int k_end, length, least, expected, got, low, high, gap;
                bit agrees, rule;
                k_end  = cycle - 1;
                length = window_length();
                least  = length / 8;
                got    = count;

                check(!valid_was, "valid high for more than one cycle");
                if (cycle <= grace_until)
                    fail("a window ended while a tm change was being synchronised (bench timing)");

                // the count against the bench's edges over the same window
                if (k_end - 2 - length >= 0) begin
                    expected = history[(k_end - 2) % HISTORY]
                               - history[(k_end - 2 - length) % HISTORY];
                    low  = saturate(expected - 1);
                    high = saturate(expected + 1);
                    check(got >= low && got <= high,
                          $sformatf("count %0d, the bench counted %0d edges (window of %0d)",
                                    got, expected, length));
                    cover_windows++;
                    if (tm) cover_test_windows++;
                    if (expected == 0) cover_dead++;
                end

                // window length and restart
                if (have_last_valid) begin
                    gap = k_end - last_valid_cycle;
                    check(gap == length,
                          $sformatf("windows %0d cycles apart, expected %0d", gap, length));
                end else if (restart_is_tm) begin
                    gap = k_end - restart_cycle;
                    check(gap >= length + 1 && gap <= length + 4,
                          $sformatf("first window ended %0d cycles after the tm change, expected %0d to %0d",
                                    gap, length + 1, length + 4));
                end else begin
                    gap = k_end - restart_cycle;
                    check(gap >= length + 2 && gap <= length + SLACK,
                          $sformatf("first window ended %0d cycles after reset release, expected %0d to %0d",
                                    gap, length + 2, length + SLACK));
                end

                // the lock rule, from the counts the counter reports
                agrees = (got >= prev_count ? got - prev_count : prev_count - got) <= 1;
                rule = prev_ok && agrees && in_range(got, least) && in_range(prev_count, least);
                if (rule && !lock_exp) cover_lock_raised++;
                if (rule && got != prev_count) cover_lock_one_apart++;
                if (prev_ok && !agrees && in_range(got, least) && in_range(prev_count, least))
                    cover_lock_disagree++;
                if (prev_ok && agrees && (got < least || prev_count < least)) cover_below_least++;
                if (prev_ok && agrees && (got == 65535 || prev_count == 65535)) cover_saturated++;
                if (first_after_restart && before_restart_count >= least
                    && (got >= before_restart_count ? got - before_restart_count
                                                    : before_restart_count - got) <= 1)
                    cover_fresh_agree++;
                first_after_restart = 1'b0;

                lock_exp         = rule;
                rule_valid       = prev_ok;
                rule_previous    = prev_count;
                rule_count       = got;
                rule_least       = least;
                prev_ok          = 1'b1;
                prev_count       = got;
                count_held       = got;
                have_last_valid  = 1'b1;
                last_valid_cycle = k_end;
                last_event       = cycle;
                count_bad        = 1'b0;
            end

            // lock and count between windows
            if (cycle > grace_until) begin
                if (lock !== lock_exp) begin
                    if (!lock_bad) begin
                        checks++;
                        if (rule_valid)
                            fail($sformatf("lock %b, the rule gives %b (counts %0d and %0d, in range from %0d)",
                                           lock, lock_exp, rule_previous, rule_count, rule_least));
                        else
                            fail($sformatf("lock %b, the rule gives %b (count %0d, no valid count before it)",
                                           lock, lock_exp, rule_count));
                    end
                    lock_bad = 1'b1;
                end else begin
                    lock_bad = 1'b0;
                end
                if (valid !== 1'b1 && count !== 16'(count_held)) begin
                    if (!count_bad) begin
                        checks++;
                        fail($sformatf("count changed to %0d between windows (held %0d)",
                                       count, count_held));
                    end
                    count_bad = 1'b1;
                end
            end

            // a running fptat ends a window within its length
            if (alive && cycle - last_event > window_length() + SLACK) begin
                fail($sformatf("no window ended in %0d cycles", cycle - last_event));
                last_event = cycle;
            end
        end
        valid_was = (valid === 1'b1);
    end

    // stimulus
    // Every change is made 100 ns after a falling edge of clk_ref, away from both clock edges.

    task automatic settle_point;
        @(negedge clk_ref);
        #100;
    endtask

    task automatic wait_cycles(input int n);
        repeat (n) @(negedge clk_ref);
    endtask

    // waits for n window ends (or the time they would take, if none come)
    task automatic wait_windows(input int n);
        int seen, waited;
        seen = 0;
        waited = 0;
        while (seen < n && waited < n * (window_length() + SLACK)) begin
            @(negedge clk_ref);
            waited++;
            if (valid === 1'b1) seen++;
        end
    endtask

    // the middle of the present window
    task automatic to_mid_window;
        wait_windows(1);
        wait_cycles(window_length() / 2);
        #100;
    endtask

    task automatic set_tm(input logic level);
        if (lock_exp && level)  cover_tm_rise_locked++;
        if (lock_exp && !level) cover_tm_fall_locked++;
        if (prev_ok) before_restart_count = prev_count;
        else if (!first_after_restart) before_restart_count = -1;
        tm               = level;
        lock_exp         = 1'b0;
        prev_ok          = 1'b0;
        count_held       = 0;
        have_last_valid  = 1'b0;
        restart_cycle    = cycle;
        restart_is_tm    = 1'b1;
        grace_until      = cycle + 4;
        clear_pending    = 1'b1;
        last_event       = cycle;
        first_after_restart = 1'b1;
    endtask

    task automatic assert_reset(input int offset_ns);
        if (lock_exp) cover_reset_locked++;
        #(offset_ns);
        rst_n    = 1'b0;
        in_reset = 1'b1;
        #1;
        check(count === 16'd0 && valid === 1'b0 && lock === 1'b0,
              $sformatf("reset: count %0d valid %b lock %b, expected all clear at once",
                        count, valid, lock));
    endtask

    task automatic release_reset;
        settle_point();
        if (prev_ok) before_restart_count = prev_count;
        else if (!first_after_restart) before_restart_count = -1;
        rst_n            = 1'b1;
        in_reset         = 1'b0;
        lock_exp         = 1'b0;
        prev_ok          = 1'b0;
        count_held       = 0;
        have_last_valid  = 1'b0;
        restart_cycle    = cycle;
        restart_is_tm    = 1'b0;
        grace_until      = cycle;
        clear_pending    = 1'b0;
        last_event       = cycle;
        first_after_restart = 1'b1;
        lock_bad = 1'b0;
        count_bad = 1'b0;
    endtask

    task automatic set_source(input int which, input real period_ns);
        if (which == BENCH) bench_period_ns = period_ns;
        if (which == HELD_LOW || which == HELD_HIGH) begin
            alive = 1'b0;
        end else if (!alive) begin
            alive = 1'b1;
            last_event = cycle;
            // after a reset released with fptat stopped, the first window waits for fptat
            if (!have_last_valid && !restart_is_tm) restart_cycle = cycle;
        end
        source = which;
    endtask

    // a clock whose window holds counts + 0.5 edges, so that successive counts alternate
    function automatic real period_for_counts(input real counts);
        return 1000.0 * N / counts;
    endfunction

    task automatic ramp_temperature(input real from_c, input real to_c, input int windows);
        int steps, step;
        steps = windows * 16;
        for (step = 1; step <= steps; step++) begin
            wait_cycles(N / 16);
            #100;
            temp_c = from_c + (to_c - from_c) * step / steps;
        end
    endtask

    // run
    task automatic profile_at(input real supply);
        real t;
        settle_point();
        vdd = supply;
        temp_c = 0.0;
        $display("profile at %.2f V: 0 C, steps of %.1f C to 70 C, ramp back to 0 C over %0d windows",
                 supply, STEP_C, RAMP_WINDOWS);
        wait_windows(HOLD_WINDOWS);
        for (t = STEP_C; t <= 70.0; t = t + STEP_C) begin
            to_mid_window();
            temp_c = t;
            wait_windows(HOLD_WINDOWS);
        end
        ramp_temperature(70.0, 0.0, RAMP_WINDOWS);
        wait_windows(HOLD_WINDOWS);
    endtask

    task automatic bench_clock(input real period_ns, input int windows, input string what);
        settle_point();
        $display("bench clock: %s, %.1f kHz", what, 1.0e6 / period_ns);
        set_source(BENCH, period_ns);
        wait_windows(windows);
    endtask

    initial begin : run
        int least;
        least = N / 8;
        if (USE_MODEL)
            $display("counter_bench: WINDOW_LOG2 %0d, N %0d, fptat from the model", WINDOW_LOG2, N);
        else
            $display("counter_bench: WINDOW_LOG2 %0d, N %0d, a 280 kHz bench clock in place of the model",
                     WINDOW_LOG2, N);

        // reset from time zero, released with the model running at 27 C, 1.8 V
        #3300;
        release_reset();
        wait_windows(3);

        // temperature profile at each supply
        if (PROFILE && USE_MODEL) begin
            if (ALL_SUPPLIES) profile_at(1.62);
            profile_at(1.8);
            if (ALL_SUPPLIES) profile_at(1.98);
        end

        if (MODES) begin
            // both tm edges from the locked state, at 35 C and 1.8 V
            settle_point();
            temp_c = 35.0;
            vdd = 1.8;
            wait_windows(3);
            $display("tm rises from lock, then falls from lock");
            to_mid_window();
            set_tm(1'b1);
            wait_windows(3);
            to_mid_window();
            set_tm(1'b0);
            wait_windows(3);

            // a tm pulse within one window: the count before it must not raise lock
            $display("tm pulse of 8 cycles from lock");
            to_mid_window();
            set_tm(1'b1);
            wait_cycles(8);
            #100;
            set_tm(1'b0);
            wait_windows(3);

            // reset in the middle of a window, from lock, released while fptat runs
            $display("reset in the middle of a window");
            to_mid_window();
            assert_reset(123);
            wait_cycles(3);
            release_reset();
            wait_windows(3);
        end

        if (DEAD_VCO) begin
            // dead VCO: held low from lock, tm toggled while the count is 0, held high, reset
            // with it held, then running again
            $display("dead VCO: held low, tm toggled at count 0, held high, reset, restart");
            to_mid_window();
            set_source(HELD_LOW, 0.0);
            wait_windows(3);
            to_mid_window();
            set_tm(1'b1);
            wait_windows(2);
            to_mid_window();
            set_tm(1'b0);
            wait_windows(2);
            settle_point();
            set_source(HELD_HIGH, 0.0);
            wait_windows(3);
            to_mid_window();
            assert_reset(0);
            wait_cycles(5);
            release_reset();
            wait_cycles(3 * N);
            settle_point();
            set_source(MODEL, 0.0);
            wait_windows(3);
        end

        if (CLOCKS) begin
            // the bench's own clock: DR-5's cases, the VCO ceiling, the N/8 bound, counts one
            // apart, and in test mode counts one apart and saturation
            bench_clock(2222.2, 3, "450 kHz with 3:4 duty");
            bench_clock(469.5, 3, "2.13 MHz");
            bench_clock(333.4, 3, "3 MHz, the VCO ceiling");
            bench_clock(period_for_counts(least - 0.5), 4, "counts alternate N/8 - 1 and N/8");
            bench_clock(period_for_counts(least + 0.5), 4, "counts alternate N/8 and N/8 + 1");
            bench_clock(period_for_counts(N * 0.3 + 0.5), 4, "counts alternate, one apart");
            to_mid_window();
            set_tm(1'b1);
            $display("test mode, counts one apart");
            settle_point();
            set_source(BENCH, period_for_counts(4 * N * 0.3 + 0.5));
            wait_windows(3);
            if (CAN_SATURATE) begin
                $display("test mode, counts alternate 65534 and 65535 (saturation)");
                settle_point();
                set_source(BENCH, 1000.0 * 4 * N / 65534.5);
                wait_windows(4);
                $display("test mode at the VCO ceiling: saturated counts");
                settle_point();
                set_source(BENCH, 333.4);
                wait_windows(3);
            end
            to_mid_window();
            set_tm(1'b0);
            settle_point();
            set_source(MODEL, 0.0);
            wait_windows(3);
        end

        // coverage that the sections run must give
        check(cover_windows > 0, "coverage: no window checked");
        check(cover_lock_raised > 0, "coverage: lock never raised");
        check(cover_lock_one_apart > 0, "coverage: lock never decided on counts one apart");
        if (MODES || CLOCKS)
            check(cover_test_windows > 0, "coverage: no test-mode window");
        if (MODES) begin
            check(cover_fresh_agree > 0, "coverage: no first window after a restart that agreed with the count before it");
            check(cover_tm_rise_locked > 0, "coverage: tm never rose from lock");
            check(cover_tm_fall_locked > 0, "coverage: tm never fell from lock");
            check(cover_reset_locked > 0, "coverage: reset never asserted from lock");
        end
        if (DEAD_VCO) begin
            check(cover_dead > 0, "coverage: no window with a dead VCO");
            check(cover_below_least > 0, "coverage: lock never refused below N/8");
        end
        if (CLOCKS) begin
            check(cover_lock_disagree > 0, "coverage: lock never refused for counts more than one apart");
            check(cover_below_least > 0, "coverage: lock never refused below N/8");
            check(!CAN_SATURATE || cover_saturated > 0, "coverage: lock never refused at saturation");
        end

        $display("coverage: %0d windows (%0d in test mode, %0d dead), lock raised %0d times, on counts one apart %0d, refused apart %0d, below N/8 %0d, saturated %0d, fresh windows agreeing %0d; tm rise/fall from lock %0d/%0d, reset from lock %0d",
                 cover_windows, cover_test_windows, cover_dead, cover_lock_raised,
                 cover_lock_one_apart, cover_lock_disagree, cover_below_least, cover_saturated,
                 cover_fresh_agree, cover_tm_rise_locked, cover_tm_fall_locked,
                 cover_reset_locked);
        $display("counter_bench: WINDOW_LOG2 %0d, %0d checks, %.1f ms simulated",
                 WINDOW_LOG2, checks, $realtime / 1.0e6);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
