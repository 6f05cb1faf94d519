// One autotrim wake of the macro model at 1 MHz, dumping the sequencer's activity for the power estimate.
`timescale 1ns / 1ps

module fukat_activity_tb;

    localparam real PERIOD = 1000.0;
    localparam real COMMON_MODE = 0.9;
    localparam real OVERDRIVE_V = 0.010;
    localparam int SEARCH_START_EDGE = 2;
    localparam int READY_EDGE = 21;
    localparam int IDLE_EDGES = 20;

    real inp = COMMON_MODE + 0.5 * OVERDRIVE_V;
    real inn = COMMON_MODE - 0.5 * OVERDRIVE_V;
    logic strobe = 1'b0;
    logic en = 1'b0;
    logic autotrim = 1'b1;
    logic [2:0] trim = 3'd4;
    logic cal = 1'b0;
    logic dout, ready;
    logic [2:0] code;
    logic fine;
    real ivdda;

    fukat_model dut (.*);

    always #(PERIOD / 2.0) strobe = ~strobe;

    // WAKE PATTERN
    // The pins carry +-10 mV, flipped on every falling edge, through the search and after it.
    always @(negedge strobe) begin
        inp = (inp > inn) ? COMMON_MODE - 0.5 * OVERDRIVE_V : COMMON_MODE + 0.5 * OVERDRIVE_V;
        inn = 2.0 * COMMON_MODE - inp;
    end

    int edges = 0;

    always @(posedge strobe)
        if (en)
            edges++;

    // WINDOW
    // +window=search dumps from edge 2 to edge 21, +window=idle twenty periods after ready. The
    // dump starts and ends half a period after a rising edge, so each window holds whole periods.
    string window, path;
    int first, last;

    initial begin
        if (!$value$plusargs("window=%s", window) || !$value$plusargs("vcd=%s", path)
                || (window != "search" && window != "idle")) begin
            $display("error: the bench needs +window=search or +window=idle and +vcd=FILE");
            $finish(1);
        end
        first = (window == "search") ? SEARCH_START_EDGE : READY_EDGE + 2;
        last = (window == "search") ? READY_EDGE : READY_EDGE + 2 + IDLE_EDGES;

        // A mid-span draw, so that the steps keep and drop bits.
        dut.pair_offset_v = 0.0031;
        dut.half_error = 0.02;
        dut.quarter_error = -0.05;

        repeat (3) @(posedge strobe);
        #(PERIOD / 4.0) en = 1'b1;
        wait (edges == first);
        #(PERIOD / 2.0);
        $dumpfile(path);
        $dumpvars(0, dut.sequencer);
        wait (edges == last);
        #(PERIOD / 2.0);
        if (ready !== 1'b1 && window == "idle") begin
            $display("error: ready is %b at the end of the idle window", ready);
            $finish(1);
        end
        $display("note: %s window from edge %0d to %0d, level %0d in force", window, first, last,
            {code, !fine});
        $dumpflush;
        $finish;
    end

endmodule
