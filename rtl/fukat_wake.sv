// Wake sequencer that powers up the fukat analog domains in order on the strobe clock.
`timescale 1ns / 1ps

module fukat_wake (
    input  logic strobe,
    input  logic en,
    output logic en_ref,
    output logic en_pre,
    output logic en_lat,
    output logic ready
);

    logic sync_first;
    logic [2:0] bias_wait;  // edges 5 to 7, for the bleed line and its stacks to settle

    // SYNCHRONISER AND TIMELINE
    // en is asynchronous, so it clears every stage at once and is released through two flops.
    always_ff @(posedge strobe or negedge en) begin
        if (!en) begin
            sync_first <= 1'b0;
            en_ref     <= 1'b0;
            en_pre     <= 1'b0;
            en_lat     <= 1'b0;
            bias_wait  <= 3'b000;
            ready      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            en_ref     <= sync_first;
            en_pre     <= en_ref;
            en_lat     <= en_pre;
            bias_wait  <= {bias_wait[1:0], en_lat};
            ready      <= bias_wait[2];
        end
    end

endmodule
