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
    logic settle;           // third edge, for the reference to start
    logic [1:0] bias_wait;  // edges 6 and 7, for the bleed line to settle

    // SYNCHRONISER AND TIMELINE
    // en is asynchronous, so it clears every stage at once and is released through two flops.
    always_ff @(posedge strobe or negedge en) begin
        if (!en) begin
            sync_first <= 1'b0;
            en_ref     <= 1'b0;
            settle     <= 1'b0;
            en_pre     <= 1'b0;
            en_lat     <= 1'b0;
            bias_wait  <= 2'b00;
            ready      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            en_ref     <= sync_first;
            settle     <= en_ref;
            en_pre     <= settle;
            en_lat     <= en_pre;
            bias_wait  <= {bias_wait[0], en_lat};
            ready      <= bias_wait[1];
        end
    end

endmodule
