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

    // SYNCHRONISERS
    // No release synchroniser on rst_n: past the first stages every flop
    // has its reset value at D on the first edge after release.
    logic en_first, en_synchronised;
    logic pgood_first, pgood_synchronised;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_first           <= 1'b0;
            en_synchronised    <= 1'b0;
            pgood_first        <= 1'b0;
            pgood_synchronised <= 1'b0;
        end else begin
            en_first           <= en;
            en_synchronised    <= en_first;
            pgood_first        <= pgood;
            pgood_synchronised <= pgood_first;
        end
    end

    // SEQUENCE
    logic [COUNT_WIDTH-1:0] reference_count;
    logic [1:0]             mismatch_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_en          <= 1'b0;
            pass_en         <= 1'b0;
            ready           <= 1'b0;
            reference_count <= '0;
            mismatch_count  <= '0;
        end else if (!en_synchronised) begin
            ref_en          <= 1'b0;
            pass_en         <= 1'b0;
            ready           <= 1'b0;
            reference_count <= '0;
            mismatch_count  <= '0;
        end else begin
            ref_en <= 1'b1;

            // Reference settling
            if (ref_en && !pass_en) begin
                if (reference_count == COUNT_WIDTH'(N_REF - 1))
                    pass_en <= 1'b1;
                else
                    reference_count <= reference_count + 1'b1;
            end

            // Power-good filter
            // One counter for both directions: ready takes the synchronised
            // pgood once the two have differed on FILTER_CLOCKS edges in a row.
            if (pass_en) begin
                if (pgood_synchronised == ready) begin
                    mismatch_count <= '0;
                end else if (mismatch_count == 2'(FILTER_CLOCKS - 1)) begin
                    ready          <= pgood_synchronised;
                    mismatch_count <= '0;
                end else begin
                    mismatch_count <= mismatch_count + 1'b1;
                end
            end
        end
    end

endmodule
