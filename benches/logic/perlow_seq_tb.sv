// Self-checking bench of the wake-up sequencer (Icarus, -g2012), around a behavioural model of
// the regulator's power-good response (perlow_reg_model). Each case counts its failed checks;
// the last line is "failures = N", with every failed check named above it. A watchdog in
// simulated time ends a stalled run with $fatal, before that line is printed.
//
// Latencies, from the architecture, counted in rising clock edges after a mid-cycle input change:
//   en to ref_en, and en low to all outputs low: 3 (two synchroniser flops, then the outputs)
//   ref_en to pass_en: N_REF
//   pgood to ready: 5 (two synchroniser flops, then three edges with the synchronised pgood
//   and pass_en high; ready rises on the third)
//   pgood low to ready low: none, in the same time step
`timescale 1ns/1ps

module perlow_seq_tb;

    localparam int unsigned N_REF       = 4;
    localparam int          HALF_NS     = 15259;           // 32.768 kHz
    localparam int          PERIOD_NS   = 2 * HALF_NS;     // 30518 ns
    localparam int          SYNC_EDGES  = 3;
    localparam int          READY_EDGES = 5;
    localparam int          OFFSET_NS   = 7000;            // stimulus lands this long after an edge
    localparam longint      WATCHDOG_NS = 20_000_000;      // about 655 clocks; the cases take about 150

    // DUT AND MODEL
    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic rail;
    logic pgood;
    logic ref_en, pass_en, ready;
    real  vout;

    perlow_seq #(.N_REF(N_REF)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .pgood  (pgood),
        .ref_en (ref_en),
        .pass_en(pass_en),
        .ready  (ready)
    );

    perlow_reg_model regulator (
        .ref_en (ref_en),
        .pass_en(pass_en),
        .rail   (rail),
        .vout   (vout),
        .pgood  (pgood)
    );

    always #(HALF_NS) clk = ~clk;

    // EDGE COUNT
    // Blocking, in the active region of the edge: the sequencer's outputs change later in the
    // same time step (non-blocking), so a change on an edge is counted on that edge.
    int unsigned edge_count = 0;
    always @(posedge clk) edge_count = edge_count + 1;

    // WATCHED SIGNALS
    // Every rise and fall: how many, on which edge count and at what time.
    localparam int REF_EN = 0, PASS_EN = 1, READY = 2, PGOOD = 3;
    logic [3:0] watched;
    assign watched = {pgood, ready, pass_en, ref_en};

    int unsigned rises [4];
    int unsigned falls [4];
    int unsigned rise_edge [4];
    int unsigned fall_edge [4];
    realtime     rise_at [4];
    realtime     fall_at [4];

    initial
        for (int i = 0; i < 4; i++) begin
            rises[i] = 0;
            falls[i] = 0;
        end

    for (genvar i = 0; i < 4; i++) begin : watch
        always @(watched[i])
            if (watched[i] === 1'b1) begin
                rises[i]     = rises[i] + 1;
                rise_edge[i] = edge_count;
                rise_at[i]   = $realtime;
            end else if (watched[i] === 1'b0) begin
                falls[i]     = falls[i] + 1;
                fall_edge[i] = edge_count;
                fall_at[i]   = $realtime;
            end
    end

    // UNKNOWN OUTPUTS
    // Once reset has had effect: every output change, and every falling clock edge.
    bit          xz_armed = 1'b0;
    int unsigned xz_seen  = 0;
    realtime     xz_first;

    // Bit by bit: Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known.
    function automatic int unsigned unknown_bits(input logic [2:0] bits);
        int unsigned n = 0;
        for (int i = 0; i < 3; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic note_unknown();
        if (xz_armed && unknown_bits({ref_en, pass_en, ready}) != 0) begin
            if (xz_seen == 0) xz_first = $realtime;
            xz_seen = xz_seen + 1;
        end
    endtask

    always @(ref_en or pass_en or ready) note_unknown();
    always @(negedge clk) note_unknown();

    // CHECKS
    int unsigned checks   = 0;
    int unsigned failures = 0;
    string       failed [$];
    string       case_name = "reset";

    int unsigned case_checks   = 0;
    int unsigned case_failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks      = checks + 1;
        case_checks = case_checks + 1;
        if (!ok) begin
            failures      = failures + 1;
            case_failures = case_failures + 1;
            failed.push_back({case_name, ".", name});
            $display("FAIL %s.%s at %0.3f us: %s", case_name, name, $realtime / 1000.0, detail);
        end
    endtask

    // Closes the case under way with its count of failed checks, and opens the next.
    task automatic next_case(input string name);
        $display("case %s: %0d of %0d checks failed", case_name, case_failures, case_checks);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    function automatic string outputs();
        return $sformatf("ref_en %b pass_en %b ready %b", ref_en, pass_en, ready);
    endfunction

    // When ready fell against pgood, for a failed check's message.
    function automatic string fall_times(input int unsigned ready_falls_then);
        if (falls[READY] == ready_falls_then)
            return $sformatf("pgood fell at %0.3f us, ready did not fall", fall_at[PGOOD] / 1000.0);
        return $sformatf("pgood fell at %0.3f us, ready at %0.3f us", fall_at[PGOOD] / 1000.0,
                         fall_at[READY] / 1000.0);
    endfunction

    // TIMING HELPERS
    // After a rising edge, once the outputs have settled.
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic edges(input int n);
        repeat (n) next_edge();
    endtask

    task automatic until_edge(input int unsigned count);
        while (edge_count < count) next_edge();
    endtask

    // Stimulus lands mid-cycle, OFFSET_NS after a rising edge; no model event lands there.
    task automatic mid_cycle();
        @(posedge clk);
        #(OFFSET_NS);
    endtask

    // Waits, at most max_edges edges, until a signal has risen (or fallen) past the count given.
    task automatic wait_count(input int sig, input bit rise, input int unsigned count_then,
                              input int max_edges, output bit seen);
        seen = 1'b0;
        for (int n = 0; n <= max_edges && !seen; n++)
            if ((rise ? rises[sig] : falls[sig]) != count_then)
                seen = 1'b1;
            else if (n < max_edges)
                next_edge();
    endtask

    // ready after pgood's return: low through the edge of the second good sample, high on the
    // third. Called with pgood low, before its rise.
    task automatic expect_ready_after_pgood(input int max_edges);
        bit          seen;
        int unsigned pgood_before, ready_before, good;
        pgood_before = rises[PGOOD];
        ready_before = rises[READY];
        wait_count(PGOOD, 1'b1, pgood_before, max_edges, seen);
        check("pgood_returns", seen, "the model's pgood did not rise (bench)");
        if (seen) begin
            good = rise_edge[PGOOD];
            check("ready_low_before_synchronised", ready === 1'b0 && rises[READY] == ready_before,
                  $sformatf("ready rose before pgood passed the synchroniser: %s", outputs()));
            until_edge(good + READY_EDGES - 1);
            check("ready_not_on_two_samples", ready === 1'b0 && rises[READY] == ready_before,
                  $sformatf("ready high on edge %0d after pgood, after two good samples: %s",
                            READY_EDGES - 1, outputs()));
            next_edge();
            check("ready_on_three_samples",
                  ready === 1'b1 && rises[READY] == ready_before + 1 && rise_edge[READY] == good + READY_EDGES,
                  $sformatf("expected ready to rise on edge %0d after pgood; %s, rises %0d",
                            READY_EDGES, outputs(), rises[READY] - ready_before));
        end
    endtask

    // The rail lost in mid-cycle: pgood falls within two edges, and ready in the same time step.
    // Gives the count of ready's falls before it.
    task automatic lose_rail(output int unsigned ready_before);
        bit          seen;
        int unsigned pgood_before;
        ready_before = falls[READY];
        pgood_before = falls[PGOOD];
        mid_cycle();
        rail = 1'b0;
        wait_count(PGOOD, 1'b0, pgood_before, 2, seen);
        check("pgood_falls", seen, "the model's pgood did not fall with the rail (bench)");
        check("ready_falls_with_pgood",
              seen && falls[READY] == ready_before + 1 && fall_at[READY] == fall_at[PGOOD],
              fall_times(ready_before));
    endtask

    // Enable change: the outputs move on edge SYNC_EDGES after it.
    task automatic expect_ref_en_rise(input int unsigned enabled, input int unsigned count_then);
        bit seen;
        wait_count(REF_EN, 1'b1, count_then, SYNC_EDGES + 2, seen);
        check("ref_en_rises", seen, "ref_en did not rise after en");
        check("ref_en_after_synchroniser", seen && rise_edge[REF_EN] - enabled == SYNC_EDGES,
              $sformatf("ref_en rose on edge %0d after en, expected %0d",
                        rise_edge[REF_EN] - enabled, SYNC_EDGES));
    endtask

    task automatic expect_pass_en_rise(input int unsigned count_then);
        bit seen;
        wait_count(PASS_EN, 1'b1, count_then, N_REF + 2, seen);
        check("pass_en_rises", seen, "pass_en did not rise after ref_en");
        check("pass_en_after_n_ref", seen && rise_edge[PASS_EN] - rise_edge[REF_EN] == N_REF,
              $sformatf("pass_en rose %0d edges after ref_en, expected %0d",
                        rise_edge[PASS_EN] - rise_edge[REF_EN], N_REF));
    endtask

    // WATCHDOG
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "watchdog: the bench did not finish within %0d ns of simulated time (case %s)",
               WATCHDOG_NS, case_name);
    end

    // CASES
    initial begin : cases
        bit          seen;
        int unsigned enabled, disabled;
        int unsigned ref_rises, pass_rises, ready_rises, pgood_rises;
        int unsigned ref_falls, pass_falls, ready_falls, pgood_falls;

        en   = 1'b0;
        rail = 1'b1;

        // RESET
        // rst_n starts unknown and falls through #0: the always blocks have by then reached
        // their event controls, so they see x to 0 as a falling edge. A variable that starts
        // at 0 gives Icarus no edge, and the flops would stay unknown through the reset.
        #0 rst_n = 1'b0;
        #1 xz_armed = 1'b1;
        check("outputs_low_in_reset", ref_en === 1'b0 && pass_en === 1'b0 && ready === 1'b0, outputs());
        edges(2);
        check("outputs_low_in_reset_clocked", ref_en === 1'b0 && pass_en === 1'b0 && ready === 1'b0, outputs());
        mid_cycle();
        rst_n = 1'b1;
        edges(4);
        check("outputs_low_after_release", ref_en === 1'b0 && pass_en === 1'b0 && ready === 1'b0, outputs());

        // ENABLE
        next_case("enable");
        mid_cycle();
        en        = 1'b1;
        enabled   = edge_count;
        ref_rises = rises[REF_EN];
        expect_ref_en_rise(enabled, ref_rises);
        check("pass_en_waits", pass_en === 1'b0, outputs());
        check("ready_waits", ready === 1'b0, outputs());

        // REFERENCE COUNT
        next_case("reference_count");
        pass_rises = rises[PASS_EN];
        ref_falls  = falls[REF_EN];
        expect_pass_en_rise(pass_rises);
        check("ref_en_held", ref_en === 1'b1 && falls[REF_EN] == ref_falls, outputs());

        // PASS RELEASE
        // The output rises behind the pass device; ready waits for pgood.
        next_case("pass_release");
        check("ready_low_at_release", ready === 1'b0, outputs());
        check("pgood_low_at_release", pgood === 1'b0, "the model's pgood was high before the output rose (bench)");
        ref_falls  = falls[REF_EN];
        pass_falls = falls[PASS_EN];

        // READY AFTER THREE GOOD SAMPLES
        next_case("ready_three_samples");
        expect_ready_after_pgood(8);
        check("enables_held", ref_en === 1'b1 && pass_en === 1'b1 && falls[REF_EN] == ref_falls
                              && falls[PASS_EN] == pass_falls, outputs());
        check("output_regulated", vout > 1.16, $sformatf("vout %0.3f V (bench model)", vout));

        // READY CLEARED AT ONCE
        // The rail dips for two clocks: ready falls in the time step in which pgood falls.
        next_case("ready_cleared");
        lose_rail(ready_falls);
        check("ready_falls", falls[READY] == ready_falls + 1 && ready === 1'b0, outputs());
        edges(2);
        check("ready_stays_low", ready === 1'b0 && falls[READY] == ready_falls + 1, outputs());
        mid_cycle();
        rail = 1'b1;
        expect_ready_after_pgood(6);
        check("enables_held", falls[REF_EN] == ref_falls && falls[PASS_EN] == pass_falls, outputs());

        // PGOOD GLITCH
        // A 500 ns rail dip just after an edge: pgood falls and returns before the next edge, so
        // no edge ever samples it low. ready must fall all the same, and wait three good samples.
        next_case("pgood_glitch");
        ready_falls = falls[READY];
        pgood_falls = falls[PGOOD];
        pgood_rises = rises[PGOOD];
        @(posedge clk);
        #1000 rail = 1'b0;
        #500 rail = 1'b1;
        #12000;
        check("glitch_made", falls[PGOOD] == pgood_falls + 1 && rises[PGOOD] == pgood_rises + 1
                             && fall_edge[PGOOD] == rise_edge[PGOOD]
                             && rise_at[PGOOD] - fall_at[PGOOD] < PERIOD_NS,
              "the rail dip did not give one pgood glitch between two edges (bench)");
        check("ready_falls_with_pgood", falls[READY] == ready_falls + 1 && fall_at[READY] == fall_at[PGOOD],
              fall_times(ready_falls));
        // ready after the glitch: counted from its rise, which has passed already
        begin
            int unsigned good;
            good        = rise_edge[PGOOD];
            ready_rises = rises[READY];
            until_edge(good + READY_EDGES - 1);
            check("ready_not_on_two_samples", ready === 1'b0 && rises[READY] == ready_rises, outputs());
            next_edge();
            check("ready_on_three_samples", ready === 1'b1 && rises[READY] == ready_rises + 1
                                            && rise_edge[READY] == good + READY_EDGES,
                  $sformatf("expected ready to rise on edge %0d after pgood's return; %s", READY_EDGES, outputs()));
        end
        check("enables_held", falls[REF_EN] == ref_falls && falls[PASS_EN] == pass_falls, outputs());

        // RAIL LOST WITH ENABLE HIGH
        // Ten clocks without the rail: ready follows pgood, the enables stay and the reference
        // count does not restart; ready returns three good samples after pgood.
        next_case("rail_lost");
        ref_rises   = rises[REF_EN];
        pass_rises  = rises[PASS_EN];
        lose_rail(ready_falls);
        edges(10);
        check("rail_gone", vout < 0.05, $sformatf("vout %0.3f V (bench model)", vout));
        check("ready_low_without_rail", ready === 1'b0 && falls[READY] == ready_falls + 1, outputs());
        check("enables_held_without_rail", ref_en === 1'b1 && pass_en === 1'b1 && falls[REF_EN] == ref_falls
                                           && falls[PASS_EN] == pass_falls, outputs());
        mid_cycle();
        rail = 1'b1;
        expect_ready_after_pgood(6);
        check("no_restart", rises[REF_EN] == ref_rises && rises[PASS_EN] == pass_rises
                            && falls[REF_EN] == ref_falls && falls[PASS_EN] == pass_falls,
              $sformatf("ref_en rose %0d and fell %0d times, pass_en rose %0d and fell %0d times",
                        rises[REF_EN] - ref_rises, falls[REF_EN] - ref_falls,
                        rises[PASS_EN] - pass_rises, falls[PASS_EN] - pass_falls));

        // ENABLE DROPPED AFTER READY
        // Every output falls on the synchroniser's edge; then a sleep of 20 clocks.
        next_case("enable_dropped_after_ready");
        ref_falls   = falls[REF_EN];
        pass_falls  = falls[PASS_EN];
        ready_falls = falls[READY];
        mid_cycle();
        en       = 1'b0;
        disabled = edge_count;
        wait_count(REF_EN, 1'b0, ref_falls, SYNC_EDGES + 2, seen);
        check("ref_en_falls", seen && fall_edge[REF_EN] - disabled == SYNC_EDGES,
              $sformatf("ref_en fell on edge %0d after en, expected %0d", fall_edge[REF_EN] - disabled, SYNC_EDGES));
        check("pass_en_falls", falls[PASS_EN] == pass_falls + 1 && fall_edge[PASS_EN] - disabled == SYNC_EDGES,
              $sformatf("pass_en fell %0d times, on edge %0d after en, expected once on %0d",
                        falls[PASS_EN] - pass_falls, fall_edge[PASS_EN] - disabled, SYNC_EDGES));
        check("ready_falls", falls[READY] == ready_falls + 1 && fall_edge[READY] - disabled == SYNC_EDGES,
              $sformatf("ready fell %0d times, on edge %0d after en, expected once on %0d",
                        falls[READY] - ready_falls, fall_edge[READY] - disabled, SYNC_EDGES));
        ref_rises   = rises[REF_EN];
        pass_rises  = rises[PASS_EN];
        ready_rises = rises[READY];
        edges(20);
        check("asleep", ref_en === 1'b0 && pass_en === 1'b0 && ready === 1'b0 && rises[REF_EN] == ref_rises
                        && rises[PASS_EN] == pass_rises && rises[READY] == ready_rises, outputs());

        // ENABLE DROPPED BEFORE PASS_EN
        // en falls one clock after ref_en rose: ref_en falls on the synchroniser's edge, and
        // pass_en, due N_REF edges after ref_en, never rises.
        next_case("enable_dropped_before_pass_en");
        mid_cycle();
        en        = 1'b1;
        enabled   = edge_count;
        ref_rises = rises[REF_EN];
        ref_falls = falls[REF_EN];
        expect_ref_en_rise(enabled, ref_rises);
        mid_cycle();
        en       = 1'b0;
        disabled = edge_count;
        wait_count(REF_EN, 1'b0, ref_falls, SYNC_EDGES + 2, seen);
        check("ref_en_falls", seen && fall_edge[REF_EN] - disabled == SYNC_EDGES,
              $sformatf("ref_en fell on edge %0d after en, expected %0d", fall_edge[REF_EN] - disabled, SYNC_EDGES));
        edges(N_REF + 10);
        check("pass_en_never_rises", pass_en === 1'b0 && rises[PASS_EN] == pass_rises,
              $sformatf("pass_en rose %0d times", rises[PASS_EN] - pass_rises));
        check("ready_never_rises", ready === 1'b0 && rises[READY] == ready_rises,
              $sformatf("ready rose %0d times", rises[READY] - ready_rises));

        // SECOND WAKE AFTER A SLEEP
        // From a discharged output, the whole sequence again with the same latencies; a count
        // left over from the dropped wake would bring pass_en early.
        next_case("second_wake");
        edges(30);
        check("output_discharged", vout < 0.05 && pgood === 1'b0, $sformatf("vout %0.3f V (bench model)", vout));
        mid_cycle();
        en         = 1'b1;
        enabled    = edge_count;
        ref_rises  = rises[REF_EN];
        pass_rises = rises[PASS_EN];
        expect_ref_en_rise(enabled, ref_rises);
        check("pass_en_waits", pass_en === 1'b0, outputs());
        expect_pass_en_rise(pass_rises);
        check("ready_waits", ready === 1'b0, outputs());
        expect_ready_after_pgood(8);
        edges(4);
        check("awake", ref_en === 1'b1 && pass_en === 1'b1 && ready === 1'b1, outputs());

        // UNKNOWNS
        next_case("unknown_outputs");
        check("outputs_known", xz_seen == 0,
              $sformatf("%0d samples with an unknown output, the first at %0.3f us", xz_seen, xz_first / 1000.0));

        // REPORT
        next_case("");
        if (checks == 0) $fatal(1, "no check ran");
        foreach (failed[i]) $display("failed: %s", failed[i]);
        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
