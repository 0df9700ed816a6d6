// Behavioural model of the regulator's power-good response, for the sequencer's bench.
// Not part of the macro: the bench drives ref_en and pass_en from the sequencer and rail from
// its own stimulus, and reads pgood back. Slopes and delays are round values near the
// whole-circuit bench at tt (README, top bench), chosen so that no model event lands on a
// clock edge: the model moves in steps of STEP_NS from time 0, the 32.768 kHz clock's edges
// fall on odd multiples of 15259 ns, and no odd multiple of 15259 is a multiple of 250.
`timescale 1ns/1ps

module perlow_reg_model #(
    parameter real VREG          = 1.2,    // regulated output, V
    parameter real RISE_V_PER_US = 0.04,   // output slew with the pass device on: 30 us from 0 V
    parameter real LOAD_V_PER_US = 0.01,   // discharge by the load with the pass device off
    parameter real LOST_V_PER_US = 0.2,    // discharge with the rail lost: the load and the divider
    parameter real PGOOD_RISE    = 0.97,   // pgood's rising trip, fraction of VREG
    parameter real PGOOD_FALL    = 0.964,  // falling trip: 0.6% hysteresis
    parameter int  RISE_DELAY_NS = 2000,   // comparator and level shifter, rising
    parameter int  FALL_DELAY_NS = 1000,   // the same, falling
    parameter int  STEP_NS       = 250     // model time step
) (
    input  logic ref_en,
    input  logic pass_en,
    input  logic rail,      // 1: the input rail is present
    output real  vout,
    output logic pgood
);

    // The pass device conducts with the reference and pass enables and a rail behind it.
    logic on;
    assign on = (ref_en === 1'b1) && (pass_en === 1'b1) && (rail === 1'b1);

    // COMPARATOR
    // above: the trip state with hysteresis; pgood follows it after its delay (inertial: a
    // trip shorter than the delay does not reach pgood). pgood is clamped low at once without
    // the enables, as the comparator is (README, perlow_pgood).
    logic above;
    int   differ_ns;

    initial begin
        vout      = 0.0;
        above     = 1'b0;
        pgood     = 1'b0;
        differ_ns = 0;
    end

    always begin
        #(STEP_NS);
        // output
        if (on)
            vout = (vout + RISE_V_PER_US * STEP_NS * 1e-3 > VREG) ? VREG
                 : vout + RISE_V_PER_US * STEP_NS * 1e-3;
        else if (rail !== 1'b1)
            vout = (vout - LOST_V_PER_US * STEP_NS * 1e-3 < 0.0) ? 0.0
                 : vout - LOST_V_PER_US * STEP_NS * 1e-3;
        else
            vout = (vout - LOAD_V_PER_US * STEP_NS * 1e-3 < 0.0) ? 0.0
                 : vout - LOAD_V_PER_US * STEP_NS * 1e-3;

        // trip with hysteresis
        if (!above && vout >= PGOOD_RISE * VREG)
            above = 1'b1;
        else if (above && vout < PGOOD_FALL * VREG)
            above = 1'b0;

        // delayed pgood
        if (!(ref_en === 1'b1 && pass_en === 1'b1)) begin
            pgood     = 1'b0;
            differ_ns = 0;
        end else if (above != pgood) begin
            differ_ns = differ_ns + STEP_NS;
            if (differ_ns >= (above ? RISE_DELAY_NS : FALL_DELAY_NS)) begin
                pgood     = above;
                differ_ns = 0;
            end
        end else
            differ_ns = 0;
    end

    // clamp without the enables, at once
    always @(ref_en or pass_en)
        if (!(ref_en === 1'b1 && pass_en === 1'b1))
            pgood = 1'b0;

endmodule
