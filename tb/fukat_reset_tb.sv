// Reset test of the macro model from unknown registers, with the strobe running and stopped.
`timescale 1ns / 1ps

module fukat_reset_tb;

    localparam real PERIOD = 1000.0;        // 1 MHz strobe
    localparam real DROP_AT = 1700.0;       // two rising edges with en high
    localparam real HOLD = 10000.0;
    localparam real COMMON_MODE = 0.9;
    localparam int OUTPUTS = 6;

    // INPUTS
    // Only the inputs are given values, so every register of the sequencer and the model's dout
    // start unknown.
    real inp = COMMON_MODE + 0.005;
    real inn = COMMON_MODE - 0.005;
    logic running_strobe = 1'b0;
    logic stopped_strobe = 1'b0;
    logic en = 1'b1;
    logic [2:0] trim = 3'd4;
    logic cal = 1'b0;

    // OUTPUTS
    wire running_dout, running_ready, stopped_dout, stopped_ready;
    real running_ivdda, stopped_ivdda;

    fukat_model running (
        .inp    (inp),
        .inn    (inn),
        .strobe (running_strobe),
        .en     (en),
        .trim   (trim),
        .cal    (cal),
        .dout   (running_dout),
        .ready  (running_ready),
        .ivdda  (running_ivdda)
    );

    fukat_model stopped (
        .inp    (inp),
        .inn    (inn),
        .strobe (stopped_strobe),
        .en     (en),
        .trim   (trim),
        .cal    (cal),
        .dout   (stopped_dout),
        .ready  (stopped_ready),
        .ivdda  (stopped_ivdda)
    );

    always #(PERIOD / 2.0) running_strobe = ~running_strobe;

    // COUNT
    // An output counts once if it is unknown or floating right after the drop or at the end.
    logic [OUTPUTS-1:0] running_unknown = '0;
    logic [OUTPUTS-1:0] stopped_unknown = '0;
    string names [0:OUTPUTS-1] = '{"en_ref", "en_pre", "en_lat", "sequencer ready", "dout", "ready"};

    function automatic logic [OUTPUTS-1:0] unknown(input logic [OUTPUTS-1:0] outputs);
        logic [OUTPUTS-1:0] flags;
        for (int index = 0; index < OUTPUTS; index++)
            flags[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return flags;
    endfunction

    function automatic logic [OUTPUTS-1:0] running_outputs();
        return {running_ready, running_dout, running.sequencer.ready, running.sequencer.en_lat,
            running.sequencer.en_pre, running.sequencer.en_ref};
    endfunction

    function automatic logic [OUTPUTS-1:0] stopped_outputs();
        return {stopped_ready, stopped_dout, stopped.sequencer.ready, stopped.sequencer.en_lat,
            stopped.sequencer.en_pre, stopped.sequencer.en_ref};
    endfunction

    task automatic sample();
        running_unknown |= unknown(running_outputs());
        stopped_unknown |= unknown(stopped_outputs());
    endtask

    // Icarus miscounts $countones of a function's result, so the flags are copied first.
    logic [OUTPUTS-1:0] running_before, stopped_before;
    int total;

    initial begin
        #(DROP_AT - 1.0);
        running_before = unknown(running_outputs());
        stopped_before = unknown(stopped_outputs());
        $display("note: before the drop, %0d outputs unknown with the strobe running, %0d stopped",
            $countones(running_before), $countones(stopped_before));

        #1.0 en = 1'b0;
        #0.001 sample();
        #(HOLD) sample();

        total = 0;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (running_unknown[index])
                $display("miss: %s unknown after the drop with the strobe running", names[index]);
            if (stopped_unknown[index])
                $display("miss: %s unknown after the drop with the strobe stopped", names[index]);
            total += running_unknown[index] + stopped_unknown[index];
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
