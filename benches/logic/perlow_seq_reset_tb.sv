// Reset test of the wake-up sequencer (Icarus, -g2012). rst_n is low from time 0 with the
// inputs unknown, then random; it is released mid-cycle and the inputs run at random for
// RUN_CLOCKS clocks; then a second reset is asserted mid-cycle in operation, with the inputs
// unknown again, and released mid-cycle. From the moment a reset has had effect, every output
// bit that is unknown (x or z) is counted at every sampled point: 1 ns after each clock edge,
// every SAMPLE_NS, and at each output change. The last line is "reset_unknowns = N". A watchdog
// in simulated time ends a stalled run with $fatal, before that line is printed.
`timescale 1ns/1ps

module perlow_seq_reset_tb;

    localparam int     HALF_NS      = 15259;        // 32.768 kHz
    localparam int     RESET_CLOCKS = 8;            // each reset: half with unknown, half random inputs
    localparam int     RUN_CLOCKS   = 400;
    localparam int     SAMPLE_NS    = 3001;         // free-running samples, not locked to the clock
    localparam longint WATCHDOG_NS  = 60_000_000;   // about 1970 clocks; the test takes about 820

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic pgood;
    logic ref_en, pass_en, ready;

    perlow_seq #(.N_REF(4)) dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .pgood  (pgood),
        .ref_en (ref_en),
        .pass_en(pass_en),
        .ready  (ready)
    );

    always #(HALF_NS) clk = ~clk;

    // SAMPLING
    bit          armed    = 1'b0;
    int unsigned samples  = 0;
    int unsigned unknowns = 0;
    realtime     first_unknown;

    task automatic sample();
        logic [2:0] bits;
        bits = {ref_en, pass_en, ready};
        if (armed) begin
            samples = samples + 1;
            // bit by bit: Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known
            for (int i = 0; i < 3; i++)
                if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
                    if (unknowns == 0) first_unknown = $realtime;
                    unknowns = unknowns + 1;
                end
        end
    endtask

    always @(clk) begin
        #1;
        sample();
    end

    always #(SAMPLE_NS) sample();

    always @(ref_en or pass_en or ready) sample();

    // RANDOM INPUTS
    // en holds for 1 to 8 clocks, pgood for 0.2 to 2 clocks, both changing at any time in a cycle.
    int  seed   = 32'h5e9_1e55;
    bit  random = 1'b0;

    function automatic int unsigned draw(input int unsigned low, input int unsigned high);
        return low + ({$random(seed)} % (high - low + 1));
    endfunction

    always begin
        #(draw(HALF_NS / 5, 16 * HALF_NS));
        if (random) en = draw(0, 1);
    end

    always begin
        #(draw(HALF_NS / 5, 4 * HALF_NS));
        if (random) pgood = draw(0, 1);
    end

    // WATCHDOG
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "watchdog: the reset test did not finish within %0d ns of simulated time", WATCHDOG_NS);
    end

    // Inputs unknown for half a reset, then random; release mid-cycle, not on an edge.
    task automatic hold_reset();
        en     = 1'bx;
        pgood  = 1'bx;
        random = 1'b0;
        repeat (RESET_CLOCKS / 2) @(posedge clk);
        en     = draw(0, 1);
        pgood  = draw(0, 1);
        random = 1'b1;
        repeat (RESET_CLOCKS / 2) @(posedge clk);
        #(draw(1000, 2 * HALF_NS - 1000));
        rst_n = 1'b1;
    endtask

    initial begin
        // POWER-ON RESET
        // rst_n starts unknown and falls through #0: the always blocks have by then reached
        // their event controls, so the flops see x to 0 as a falling edge. A variable that starts
        // at 0 gives Icarus no edge, and the flops would stay unknown through the whole reset.
        en    = 1'bx;
        pgood = 1'bx;
        #0 rst_n = 1'b0;
        #1 armed = 1'b1;   // the reset has had effect: the flops' always blocks ran at time 0
        sample();
        hold_reset();
        repeat (RUN_CLOCKS) @(posedge clk);

        // RESET IN OPERATION
        // asserted mid-cycle
        #(draw(1000, 2 * HALF_NS - 1000));
        rst_n = 1'b0;
        hold_reset();
        repeat (RUN_CLOCKS) @(posedge clk);

        if (samples == 0) $fatal(1, "no output was sampled");
        $display("samples taken: %0d", samples);
        if (unknowns != 0)
            $display("first unknown output bit at %0.3f us", first_unknown / 1000.0);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
