// Reset test of the macro model from unknown registers, with the strobe running and stopped.
`timescale 1ns / 1ps

module fukat_reset_tb;

    localparam real PERIOD = 1000.0;        // 1 MHz strobe
    localparam real DROP_AT = 1700.0;       // two rising edges with en high
    localparam real HOLD = 10000.0;
    localparam real SEARCH = 26000.0;       // past ready of an autotrim wake
    localparam real COMMON_MODE = 0.9;
    localparam int OUTPUTS = 12;

    // INPUTS
    // Only the inputs are given values, so every register of the sequencer and the model's dout
    // start unknown. autotrim is high, so that the search's registers take part.
    real inp = COMMON_MODE + 0.005;
    real inn = COMMON_MODE - 0.005;
    logic running_strobe = 1'b0;
    logic stopped_strobe = 1'b0;
    logic en = 1'b1;
    logic autotrim = 1'b1;
    logic [2:0] trim = 3'd4;
    logic cal = 1'b0;

    // OUTPUTS
    wire running_dout, running_ready, stopped_dout, stopped_ready, running_fine, stopped_fine;
    wire [2:0] running_code, stopped_code;
    real running_ivdda, stopped_ivdda;

    fukat_model running (
        .inp      (inp),
        .inn      (inn),
        .strobe   (running_strobe),
        .en       (en),
        .autotrim (autotrim),
        .trim     (trim),
        .cal      (cal),
        .dout     (running_dout),
        .ready    (running_ready),
        .code     (running_code),
        .fine     (running_fine),
        .ivdda    (running_ivdda)
    );

    fukat_model stopped (
        .inp      (inp),
        .inn      (inn),
        .strobe   (stopped_strobe),
        .en       (en),
        .autotrim (autotrim),
        .trim     (trim),
        .cal      (cal),
        .dout     (stopped_dout),
        .ready    (stopped_ready),
        .code     (stopped_code),
        .fine     (stopped_fine),
        .ivdda    (stopped_ivdda)
    );

    always #(PERIOD / 2.0) running_strobe = ~running_strobe;

    // COUNT
    // An output counts once if it is unknown or floating right after the drop, at the end of the
    // hold or after the autotrim wake that follows.
    logic [OUTPUTS-1:0] running_unknown = '0;
    logic [OUTPUTS-1:0] stopped_unknown = '0;
    string names [0:OUTPUTS-1] = '{"en_ref", "en_pre", "en_lat", "sequencer ready", "dout", "ready",
        "code0", "code1", "code2", "fine", "quarter", "isolate"};

    function automatic logic [OUTPUTS-1:0] unknown(input logic [OUTPUTS-1:0] outputs);
        logic [OUTPUTS-1:0] flags;
        for (int index = 0; index < OUTPUTS; index++)
            flags[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return flags;
    endfunction

    function automatic logic [OUTPUTS-1:0] running_outputs();
        return {running.sequencer.isolate, running.sequencer.quarter, running_fine, running_code,
            running_ready, running_dout, running.sequencer.ready, running.sequencer.en_lat,
            running.sequencer.en_pre, running.sequencer.en_ref};
    endfunction

    function automatic logic [OUTPUTS-1:0] stopped_outputs();
        return {stopped.sequencer.isolate, stopped.sequencer.quarter, stopped_fine, stopped_code,
            stopped_ready, stopped_dout, stopped.sequencer.ready, stopped.sequencer.en_lat,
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

        // Both wake again with the strobe running, and search.
        en = 1'b1;
        #(HOLD);
        stopped_strobe = 1'b1;
        fork
            forever #(PERIOD / 2.0) stopped_strobe = ~stopped_strobe;
        join_none
        // A ready that has not risen by the end of the search counts with the unknown ones.
        #(SEARCH) sample();
        running_unknown[5] |= running_ready !== 1'b1;
        stopped_unknown[5] |= stopped_ready !== 1'b1;

        total = 0;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (running_unknown[index])
                $display("miss: %s unknown after the drop or the wake with the strobe running",
                    names[index]);
            if (stopped_unknown[index])
                $display("miss: %s unknown after the drop or the wake with the strobe stopped",
                    names[index]);
            total += running_unknown[index] + stopped_unknown[index];
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
