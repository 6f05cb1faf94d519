// Self-checking bench of the wake sequencer inside the macro model.
`timescale 1ns / 1ps

module fukat_wake_tb;

    localparam real PERIOD = 1000.0;        // 1 MHz strobe
    localparam real SAMPLE_AFTER = 100.0;   // ns after a rising edge, for the enables
    localparam real READ_AFTER = 300.0;     // ns after a rising edge, for dout
    localparam real HOLD = 10000.0;         // strobe stopped
    localparam real LIMIT = 2.0e6;
    localparam real COMMON_MODE = 0.9;
    localparam real OVERDRIVE_V = 0.010;
    localparam int REF_EDGE = 2;
    localparam int PRE_EDGE = 3;
    localparam int LAT_EDGE = 4;
    localparam int READY_EDGE = 8;
    localparam int WAIT_EDGES = 4;          // after a trim or cal change
    localparam int CHECKED_EDGES = 6;

    real inp = COMMON_MODE;
    real inn = COMMON_MODE;
    logic strobe = 1'b0;
    logic en;
    logic [2:0] trim = 3'd4;
    logic cal = 1'b0;
    logic dout, ready;
    real ivdda;

    fukat_model dut (.*);

    wire en_ref = dut.sequencer.en_ref;
    wire en_pre = dut.sequencer.en_pre;
    wire en_lat = dut.sequencer.en_lat;
    wire sequencer_ready = dut.sequencer.ready;

    // STROBE
    // Cleared in the high half, running parks the strobe low after its falling edge. Cleared in
    // the low half, it parks high after the next rising edge.
    logic running = 1'b1;

    always begin
        wait (running);
        #(PERIOD / 2.0) strobe = 1'b1;
        wait (running);
        #(PERIOD / 2.0) strobe = 1'b0;
    end

    // EDGE COUNT
    int edges = 0;                          // rising strobe edges since en rose

    always @(posedge strobe)
        if (en === 1'b1)
            edges++;

    always @(en)
        if (en !== 1'b1)
            edges = 0;

    // BOOKKEEPING
    int failures = 0;
    int case_failures = 0;
    int invariant_failures = 0;
    string case_name = "start";
    logic checking = 1'b0;

    function automatic string now_us();
        return $sformatf("%0.3f us", $realtime / 1.0e3);
    endfunction

    task automatic miss(input string text);
        $display("miss: %s, %s, %s", case_name, now_us(), text);
        failures++;
        case_failures++;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("note: %s passed", case_name);
        else
            $display("note: %s failed %0d checks", case_name, case_failures);
    endtask

    function automatic logic known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // EARLY RISES
    always @(posedge en_ref)
        if (checking && edges < REF_EDGE)
            miss($sformatf("en_ref rose on edge %0d after en", edges));

    always @(posedge en_pre)
        if (checking && edges < PRE_EDGE)
            miss($sformatf("en_pre rose on edge %0d after en", edges));

    always @(posedge en_lat)
        if (checking && edges < LAT_EDGE)
            miss($sformatf("en_lat rose on edge %0d after en", edges));

    always @(posedge sequencer_ready)
        if (checking && edges < READY_EDGE)
            miss($sformatf("ready rose on edge %0d after en", edges));

    // INVARIANTS
    // Checked 1 ps after any change, once the async clear and the model's response to it have
    // run in the same time step.
    always @(en or dout or ready or en_ref or en_pre or en_lat or sequencer_ready) begin
        #0.001;
        if (checking) begin
            if (en === 1'b0 && dout !== 1'b0) begin
                $display("miss: invariants, %s, dout %b while en is low", now_us(), dout);
                failures++;
                invariant_failures++;
            end
            if ((en_ref !== 1'b1 || en_pre !== 1'b1 || en_lat !== 1'b1)
                    && (sequencer_ready !== 1'b0 || ready !== 1'b0)) begin
                $display("miss: invariants, %s, ready %b with enables %b%b%b", now_us(), ready,
                    en_ref, en_pre, en_lat);
                failures++;
                invariant_failures++;
            end
        end
    end

    // OUTPUT CHANGES
    int changes = 0;

    always @(en_ref or en_pre or en_lat or sequencer_ready or ready or dout)
        changes++;

    // CHECKS
    task automatic expect_output(input string name, input logic value, input logic expected,
            input string where);
        if (value !== expected)
            miss($sformatf("%s, %s is %b, expected %b", where, name, value, expected));
    endtask

    task automatic expect_state(input string where);
        string place;
        place = $sformatf("%s, edge %0d", where, edges);
        expect_output("en_ref", en_ref, edges >= REF_EDGE, place);
        expect_output("en_pre", en_pre, edges >= PRE_EDGE, place);
        expect_output("en_lat", en_lat, edges >= LAT_EDGE, place);
        expect_output("ready", sequencer_ready, edges >= READY_EDGE, place);
        expect_output("model ready", ready, edges >= READY_EDGE, place);
    endtask

    task automatic expect_cleared(input string where);
        expect_output("en_ref", en_ref, 1'b0, where);
        expect_output("en_pre", en_pre, 1'b0, where);
        expect_output("en_lat", en_lat, 1'b0, where);
        expect_output("ready", sequencer_ready, 1'b0, where);
        expect_output("dout", dout, 1'b0, where);
    endtask

    // Samples the state after every rising edge until the count since en rose reaches last.
    task automatic follow(input int last, input string where);
        while (edges < last) begin
            @(posedge strobe);
            #(SAMPLE_AFTER);
            expect_state(where);
        end
    endtask

    // Samples a fixed number of edges, for the stretches with en low.
    task automatic follow_edges(input int count, input string where);
        repeat (count) begin
            @(posedge strobe);
            #(SAMPLE_AFTER);
            expect_state(where);
        end
    endtask

    // STIMULUS
    task automatic apply(input real difference);
        inp = COMMON_MODE + 0.5 * difference;
        inn = COMMON_MODE - 0.5 * difference;
    endtask

    function automatic logic model_decision();
        return (inp - inn - dut.offset_v(trim, cal)) > 0.0;
    endfunction

    task automatic sleep();
        en = 1'b0;
        running = 1'b1;
        repeat (2) @(posedge strobe);
    endtask

    // Raises en phase ns after a rising edge.
    task automatic raise_en(input real phase);
        @(posedge strobe);
        #(phase);
        en = 1'b1;
    endtask

    task automatic drop_en(input string where);
        en = 1'b0;
        #0.001;
        expect_cleared(where);
    endtask

    // Reads the decision of the next rising edge.
    task automatic decide(output logic result, output logic expected);
        @(posedge strobe);
        expected = model_decision();
        #(READ_AFTER);
        result = dout;
    endtask

    // Stops the strobe, checks that nothing moves, and starts it again.
    task automatic hold(input string where);
        int changes_before;
        logic [5:0] state_before;
        #(PERIOD);
        changes_before = changes;
        state_before = {en_ref, en_pre, en_lat, sequencer_ready, ready, dout};
        #(HOLD);
        if (changes != changes_before)
            miss($sformatf("%s, %0d output changes with the strobe stopped", where,
                changes - changes_before));
        if ({en_ref, en_pre, en_lat, sequencer_ready, ready, dout} !== state_before)
            miss($sformatf("%s, outputs moved from %b to %b with the strobe stopped", where,
                state_before, {en_ref, en_pre, en_lat, sequencer_ready, ready, dout}));
        running = 1'b1;
    endtask

    // CASES
    real phases [0:6] = '{1.0, 137.0, 499.0, 500.0, 501.0, 862.0, 999.0};
    int drop_edges [0:4] = '{1, 3, 5, 8, 10};
    real low_times [0:1] = '{200.0, 2700.0};
    int stop_edges [0:3] = '{1, 3, 5, 7};

    logic [2:0] codes [0:5] = '{3'd3, 3'd3, 3'd3, 3'd4, 3'd4, 3'd4};
    logic cals [0:5] = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
    real change_phases [0:5] = '{1.0, 999.0, 400.0, 999.0, 1.0, 700.0};

    string where;
    logic result, expected;
    string early;
    real old_offset, new_offset;

    initial begin
        // The registers start unknown, which the reset test covers, so checking begins once en
        // has cleared them.
        #1 en = 1'b0;
        repeat (2) @(posedge strobe);
        checking = 1'b1;

        // TIMELINE
        begin_case("timeline");
        foreach (phases[index]) begin
            sleep();
            raise_en(phases[index]);
            follow(READY_EDGE + 2, $sformatf("en at %0.0f ns after an edge", phases[index]));
        end
        end_case();

        // EN DROPPED DURING THE WAKE
        begin_case("en dropped");
        foreach (drop_edges[drop]) begin
            foreach (low_times[low]) begin
                where = $sformatf("dropped after edge %0d for %0.0f ns", drop_edges[drop],
                    low_times[low]);
                sleep();
                raise_en(300.0);
                follow(drop_edges[drop], where);
                #(PERIOD / 2.0 - SAMPLE_AFTER);
                drop_en(where);
                #(low_times[low]);
                en = 1'b1;
                follow(READY_EDGE + 2, where);
            end
        end
        end_case();

        // SHORT EN PULSES
        begin_case("short pulse");
        sleep();
        raise_en(100.0);
        #300 drop_en("high for 300 ns between edges");
        follow_edges(12, "after 300 ns high");
        raise_en(600.0);
        #700 drop_en("high for 700 ns across an edge");
        follow_edges(12, "after 700 ns high");
        raise_en(250.0);
        follow(READY_EDGE + 2, "raised after the pulses");
        #200 drop_en("low for 300 ns while awake");
        #300 en = 1'b1;
        follow(READY_EDGE + 2, "raised after the low pulse");
        #500 drop_en("low for 800 ns across an edge while awake");
        #800 en = 1'b1;
        follow(READY_EDGE + 2, "raised after the long low pulse");
        end_case();

        // STROBE STOPPED
        begin_case("strobe stopped");
        foreach (stop_edges[stop]) begin
            where = $sformatf("stopped after edge %0d", stop_edges[stop]);
            sleep();
            raise_en(300.0);
            follow(stop_edges[stop], where);
            running = 1'b0;
            hold(where);
            follow(READY_EDGE + 2, where);
        end

        apply(OVERDRIVE_V);
        follow(READY_EDGE + 4, "awake");
        #(PERIOD / 2.0) running = 1'b0;
        @(posedge strobe);
        #(READ_AFTER);
        if (!known(dout) || dout !== model_decision())
            miss($sformatf("decision %b before the stop, expected %b", dout, model_decision()));
        apply(-OVERDRIVE_V);
        hold("stopped high while awake");
        decide(result, expected);
        if (!known(result) || result !== expected)
            miss($sformatf("first decision after the restart %b, expected %b", result, expected));
        follow(edges + 3, "restarted while awake");
        end_case();

        // TRIM AND CAL CHANGES
        begin_case("trim change");
        sleep();
        trim = 3'd4;
        cal = 1'b0;
        apply(0.0);
        raise_en(300.0);
        follow(READY_EDGE + 2, "before the changes");
        foreach (codes[change]) begin
            where = $sformatf("code %0d cal %b to code %0d cal %b", trim, cal, codes[change],
                cals[change]);
            old_offset = dut.offset_v(trim, cal);
            new_offset = dut.offset_v(codes[change], cals[change]);
            @(posedge strobe);
            #(change_phases[change]);
            trim = codes[change];
            cal = cals[change];
            apply(0.5 * (old_offset + new_offset));
            early = "";
            for (int edge_index = 1; edge_index <= CHECKED_EDGES; edge_index++) begin
                decide(result, expected);
                if (edge_index < WAIT_EDGES) begin
                    early = {early, $sformatf(" %b", result)};
                end else begin
                    if (!known(result))
                        miss($sformatf("%s, decision unknown on edge %0d after the change",
                            where, edge_index));
                    else if (result !== expected)
                        miss($sformatf("%s, decision %b on edge %0d after the change, expected %b",
                            where, result, edge_index, expected));
                end
                expect_state(where);
            end
            $display("note: %s, decisions before edge %0d:%s", where, WAIT_EDGES, early);
        end
        end_case();

        // FIRST DECISION AFTER READY
        begin_case("first decision");
        foreach (phases[index]) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                where = $sformatf("%0d mV, en at %0.0f ns after an edge", sign * 10, phases[index]);
                sleep();
                trim = 3'd4;
                cal = 1'b0;
                apply(sign * OVERDRIVE_V);
                #(3.0 * PERIOD);
                raise_en(phases[index]);
                follow(READY_EDGE, where);
                decide(result, expected);
                if (edges != READY_EDGE + 1)
                    miss($sformatf("%s, first decision on edge %0d", where, edges));
                if (!known(result))
                    miss($sformatf("%s, first decision unknown", where));
                else if (result !== expected)
                    miss($sformatf("%s, first decision %b, expected %b", where, result, expected));
            end
        end
        end_case();

        // EN DROPPED DURING A DECISION
        // Slow decisions near the offset are still regenerating when en falls 2 ns after the
        // edge; the invariants then check that dout stays low.
        begin_case("en dropped while deciding");
        for (int sign = -1; sign <= 1; sign += 2) begin
            where = $sformatf("dropped 2 ns after an edge, input %0d uV from the offset", sign * 10);
            sleep();
            apply(dut.offset_v(trim, cal) + sign * 1.0e-5);
            raise_en(300.0);
            follow(READY_EDGE + 2, where);
            @(posedge strobe);
            #2 drop_en(where);
            #(PERIOD);
            expect_cleared("a period after the drop");
        end
        end_case();

        if (invariant_failures == 0)
            $display("note: invariants held");
        else
            $display("note: invariants failed %0d checks", invariant_failures);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(LIMIT);
        $display("error: bench still running at %0.0f us", LIMIT / 1.0e3);
        $fatal(1);
    end

endmodule
