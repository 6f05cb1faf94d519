// Wake sequencer that powers up the fukat analog domains in order and can trim the offset itself.
`timescale 1ns / 1ps

module fukat_wake (
    input  logic       strobe,
    input  logic       en,
    input  logic       autotrim,
    input  logic [2:0] trim,
    input  logic       cal,
    input  logic       dout,
    output logic       en_ref,
    output logic       en_pre,
    output logic       en_lat,
    output logic       ready,
    output logic [2:0] code,
    output logic       fine,
    output logic       quarter,
    output logic       isolate
);

    // CLEAR
    // The kit's reset flops clear while en is low, a level. An event-driven simulator clears
    // only on en's falling edge, and en held low from time zero gives none, so in simulation the
    // clear starts high and follows en from 1 ps on. Synthesis takes en itself.
    logic clear_n;
`ifdef SYNTHESIS
    assign clear_n = en;
`else
    logic started = 1'b0;
    initial #0.001 started = 1'b1;
    assign clear_n = en || !started;
`endif

    logic sync_first;
    logic [2:0] bias_wait;  // edges 5 to 7, for the bleed line and its stacks to settle
    logic [6:0] timeline;   // sync_first up to bias_wait, one stage rising on each edge
    logic search;           // autotrim as sampled on edge 2
    logic [1:0] position;
    logic counted;          // position has left 0 once
    logic [3:0] level;      // level index, 2 * code + 1 - fine
    logic finished;

    assign {bias_wait, en_lat, en_pre, en_ref, sync_first} = timeline;

    // SEARCH TIMING
    // A slot is one step of the search: the trial level is applied on a falling strobe edge, and
    // the decision on the fourth rising edge after it is the step's single vote, the wait that a
    // trim change needs in manual mode. The position in a slot is a two-bit Johnson count, so one
    // bit changes on every edge of the search and only that bit's flop is clocked. The count leaves
    // position 0 on edge 3, so the first vote, on the level applied from edge 2, falls on edge 6,
    // by when the preamp has settled after en_pre, and the last on edge 18.
    // The decodes change only just after a rising edge, so they are steady through every low half.
    logic voting, search_over;
    logic [1:0] position_next;

    assign position_next = {position[0], !position[1]};
    assign voting = counted && !finished && !position[1] && !position[0];    // position 0
    assign search_over = finished && position[1] && position[0];            // position 2

    // CLOCK GATES
    // Every clock is the strobe through a single OR or NOR gate, or through two for a stage of the
    // timeline, which costs far less than the kit's latch gate. Every enable changes only while
    // the strobe is high, which holds an OR's output high and a NOR's low, so no glitch can pass.
    // A NOR passes the strobe inverted, so the position takes its falling edge, which is the
    // strobe's rising edge, and the level its rising edge, the strobe's falling edge. The timeline
    // keeps the strobe upright, so that the ports' budgets have a register to count from.
    //
    // The timeline stops after the bias wait while the search runs, and resumes for one edge to
    // raise ready. Every clock stops once ready is high, and en low restarts them.
    logic wake_enable, search_enable, start_enable;
    logic wake_clock, start_clock, level_clock;
    logic [1:0] position_enable, position_clock;

    assign wake_enable = !ready && !(search && bias_wait[2] && !search_over);
    assign search_enable = search && !ready;
    assign position_enable = search_enable ? position ^ position_next : 2'b00;
    assign start_enable = search_enable && !counted;

    sky130_fd_sc_hd__or2_1 wake_gate (
        .A (strobe),
        .B (!wake_enable),
        .X (wake_clock)
    );

    // The timeline's clock reaches each stage only on the edge where that stage rises. A stage's
    // gate reads the stage and the one below, which change just after a rising edge, while the
    // timeline's clock holds the gate's output high.
    logic [6:0] stage_clock;    // sync_first, en_ref with search, en_pre, en_lat, bias_wait
    logic ready_clock;

    sky130_fd_sc_hd__or2_1 first_stage_gate (
        .A (wake_clock),
        .B (sync_first),
        .X (stage_clock[0])
    );

    for (genvar stage = 1; stage < 7; stage++) begin : stage_gates
        sky130_fd_sc_hd__or3b_1 gate (
            .A   (wake_clock),
            .B   (timeline[stage]),
            .C_N (timeline[stage - 1]),
            .X   (stage_clock[stage])
        );
    end

    sky130_fd_sc_hd__or3b_1 ready_gate (
        .A   (wake_clock),
        .B   (ready),
        .C_N (bias_wait[2]),
        .X   (ready_clock)
    );

    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : position_gates
        sky130_fd_sc_hd__nor2_1 gate (
            .A (strobe),
            .B (!position_enable[bit_index]),
            .Y (position_clock[bit_index])
        );
    end

    sky130_fd_sc_hd__nor2_1 start_gate (
        .A (strobe),
        .B (!start_enable),
        .Y (start_clock)
    );

    sky130_fd_sc_hd__nor2_1 level_gate (
        .A (strobe),
        .B (!voting),
        .Y (level_clock)
    );

    // SYNCHRONISER AND TIMELINE
    // en is asynchronous, so it clears every stage at once and is released through two flops.
    logic [6:0] timeline_next;

    assign timeline_next = {timeline[5:0], 1'b1};

    for (genvar stage = 0; stage < 7; stage++) begin : stages
        always_ff @(posedge stage_clock[stage] or negedge clear_n) begin
            if (!clear_n)
                timeline[stage] <= 1'b0;
            else
                timeline[stage] <= timeline_next[stage];
        end
    end

    always_ff @(posedge stage_clock[1] or negedge clear_n) begin
        if (!clear_n)
            search <= 1'b0;
        else
            search <= autotrim;
    end

    always_ff @(posedge ready_clock or negedge clear_n) begin
        if (!clear_n)
            ready <= 1'b0;
        else
            ready <= bias_wait[2];
    end

    // POSITION
    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : position_bits
        always_ff @(negedge position_clock[bit_index] or negedge clear_n) begin
            if (!clear_n)
                position[bit_index] <= 1'b0;
            else
                position[bit_index] <= !position[bit_index];
        end
    end

    always_ff @(negedge start_clock or negedge clear_n) begin
        if (!clear_n)
            counted <= 1'b0;
        else
            counted <= 1'b1;
    end

    // LEVEL
    // A successive approximation register with a marker bit below the level: the trial bit is the
    // lowest one set, and it reaches the marker, which is finished, after the fourth step. Slot 1
    // decides bit 3 of the level, slot 4 bit 0. dout is sampled on the falling edge after the
    // vote, half a period after the decision that it carries, and the next trial is applied on
    // the same edge.
    // dout reaches the level's logic only through the vote window, because after ready it toggles
    // on every edge.
    logic keep;
    logic [4:0] trial, tested;

    assign keep = dout && voting;
    assign trial = {level, finished};
    assign tested = trial & -trial;

    always_ff @(posedge level_clock or negedge clear_n) begin
        if (!clear_n)
            {level, finished} <= 5'b10000;
        else
            {level, finished} <= (keep ? trial : trial & ~tested) | (tested >> 1);
    end

    // OUTPUTS
    // In manual mode the trim pins and cal pass straight through. Both are held low in power-down.
    assign code = !en ? 3'b000 : search ? level[3:1] : trim;
    assign fine = en && (search ? !level[0] : cal);
    assign quarter = search && !finished;
    assign isolate = search && !finished;

endmodule
