// Wake-up sequencer: reference first, then the pass device, then ready on a settled power-good.
`timescale 1ns/1ps

module perlow_seq #(
    parameter int unsigned N_REF = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic pgood,
    output logic ref_en,
    output logic pass_en,
    output logic ready
);

    localparam int unsigned COUNT_WIDTH   = (N_REF < 2) ? 1 : $clog2(N_REF);
    localparam int unsigned FILTER_CLOCKS = 3;

    // POWER-GOOD CLEAR
    // pgood low clears its synchroniser, the filter and ready at once, however
    // short the fall: ready never stands over an output below the window.
    // Release is safe without a further stage: every flop it clears has its
    // cleared value at D until pgood has passed the synchroniser.
    logic pgood_clear_n;
    assign pgood_clear_n = rst_n & pgood;

    // SYNCHRONISERS
    // No release synchroniser on rst_n: past the first stages every flop
    // has its reset value at D on the first edge after release.
    logic en_first, en_synchronised;
    logic pgood_first, pgood_synchronised;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_first        <= 1'b0;
            en_synchronised <= 1'b0;
        end else begin
            en_first        <= en;
            en_synchronised <= en_first;
        end
    end

    always_ff @(posedge clk or negedge pgood_clear_n) begin
        if (!pgood_clear_n) begin
            pgood_first        <= 1'b0;
            pgood_synchronised <= 1'b0;
        end else begin
            pgood_first        <= 1'b1;
            pgood_synchronised <= pgood_first;
        end
    end

    // SEQUENCE
    logic [COUNT_WIDTH-1:0] reference_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_en          <= 1'b0;
            pass_en         <= 1'b0;
            reference_count <= '0;
        end else if (!en_synchronised) begin
            ref_en          <= 1'b0;
            pass_en         <= 1'b0;
            reference_count <= '0;
        end else begin
            ref_en <= 1'b1;

            // Reference settling
            if (ref_en && !pass_en) begin
                if (reference_count == COUNT_WIDTH'(N_REF - 1))
                    pass_en <= 1'b1;
                else
                    reference_count <= reference_count + 1'b1;
            end
        end
    end

    // READY
    // Rises once the synchronised pgood has been high on FILTER_CLOCKS edges
    // in a row with the pass device on; falls with pgood, without a clock.
    logic [1:0] good_count;

    always_ff @(posedge clk or negedge pgood_clear_n) begin
        if (!pgood_clear_n) begin
            ready      <= 1'b0;
            good_count <= '0;
        end else if (!en_synchronised || !pass_en || !pgood_synchronised) begin
            ready      <= 1'b0;
            good_count <= '0;
        end else if (!ready) begin
            if (good_count == 2'(FILTER_CLOCKS - 1))
                ready <= 1'b1;
            else
                good_count <= good_count + 1'b1;
        end
    end

endmodule
