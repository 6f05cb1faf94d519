// Self-checking bench of the wake sequencer and its offset search inside the macro model.
`timescale 1ns / 1ps

module fukat_wake_tb;

    localparam real PERIOD = 1000.0;        // 1 MHz strobe
    localparam real SAMPLE_AFTER = 100.0;   // ns after a rising edge, for the enables
    localparam real READ_AFTER = 300.0;     // ns after a rising edge, for dout
    localparam real HOLD = 10000.0;         // strobe stopped
    localparam real LIMIT = 2.0e7;
    localparam real COMMON_MODE = 0.9;
    localparam real OVERDRIVE_V = 0.010;
    localparam int REF_EDGE = 2;
    localparam int PRE_EDGE = 3;
    localparam int LAT_EDGE = 4;
    localparam int READY_EDGE = 8;
    localparam int WAIT_EDGES = 4;          // after a trim or cal change
    localparam int CHECKED_EDGES = 6;

    // SEARCH
    localparam int SEARCH_READY_EDGE = 21;
    localparam int FIRST_VOTE_EDGE = 6;
    localparam int LAST_VOTE_EDGE = 6;      // of step 0; its falling edge applies the next trial
    localparam int STEP_EDGES = 4;
    localparam int STEPS = 4;
    localparam int LEVELS = 16;
    localparam logic [3:0] START_LEVEL = 4'd8;
    localparam real DOUT_VALID = 20.0;      // ns after a rising edge, for the driven dout
    localparam real DOUT_SPOILED = 700.0;   // ns after a rising edge, dout inverted from here

    // MISMATCH DRAWS
    localparam int STACKS = 7;
    localparam real PAIR_SIGMA_V = 0.012;   // spreads the draws over the whole span
    localparam real COMMON_SIGMA = 0.03;
    localparam real UNIT_SIGMA = 0.04;
    localparam real HALF_SIGMA = 0.05;
    localparam real QUARTER_SIGMA = 0.10;
    localparam real NOISE_V = 0.42e-3;
    localparam real NOISE_MARGIN = 4.0;     // sigmas; a level closer to its trip point is not judged
    localparam real QUIET_MARGIN_V = 1.0e-6;
    localparam int QUIET_DRAWS = 40;
    localparam int NOISY_DRAWS = 40;

    real inp = COMMON_MODE;
    real inn = COMMON_MODE;
    logic strobe = 1'b0;
    logic en;
    logic autotrim = 1'b0;
    logic [2:0] trim = 3'd4;
    logic cal = 1'b0;
    logic dout, ready;
    logic [2:0] code;
    logic fine;
    real ivdda;

    fukat_model dut (.*);

    wire en_ref = dut.sequencer.en_ref;
    wire en_pre = dut.sequencer.en_pre;
    wire en_lat = dut.sequencer.en_lat;
    wire sequencer_ready = dut.sequencer.ready;
    wire quarter = dut.sequencer.quarter;
    wire isolate = dut.sequencer.isolate;
    wire wake_clock = dut.sequencer.wake_clock;
    wire [1:0] position_clock = dut.sequencer.position_clock;
    wire [7:0] stage_clock = {dut.sequencer.ready_clock, dut.sequencer.stage_clock};

    // BARE SEQUENCER
    // A second sequencer on the same pins takes dout from the bench, which holds each vote only
    // around the falling edge, so that the sampling edge and the vote count are checked exactly.
    logic bare_dout = 1'b0;
    wire bare_en_ref, bare_en_pre, bare_en_lat, bare_ready, bare_fine, bare_quarter, bare_isolate;
    wire [2:0] bare_code;

    fukat_wake bare (
        .strobe   (strobe),
        .en       (en),
        .autotrim (autotrim),
        .trim     (trim),
        .cal      (cal),
        .dout     (bare_dout),
        .en_ref   (bare_en_ref),
        .en_pre   (bare_en_pre),
        .en_lat   (bare_en_lat),
        .ready    (bare_ready),
        .code     (bare_code),
        .fine     (bare_fine),
        .quarter  (bare_quarter),
        .isolate  (bare_isolate)
    );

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

    // EDGE COUNT AND MODE
    int edges = 0;                          // rising strobe edges since en rose
    logic searching = 1'b0;                 // autotrim as it was at edge 2

    always @(posedge strobe)
        if (en === 1'b1) begin
            edges++;
            if (edges == REF_EDGE)
                searching = autotrim;
        end

    always @(en)
        if (en !== 1'b1) begin
            edges = 0;
            searching = 1'b0;
        end

    function automatic int ready_edge();
        return searching ? SEARCH_READY_EDGE : READY_EDGE;
    endfunction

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
        if (checking && edges < ready_edge())
            miss($sformatf("ready rose on edge %0d after en", edges));

    always @(posedge bare_ready)
        if (checking && edges < ready_edge())
            miss($sformatf("bare sequencer's ready rose on edge %0d after en", edges));

    // INVARIANTS
    // Checked 1 ps after any change, once the async clear and the model's response to it have
    // run in the same time step.
    task automatic broken(input string text);
        $display("miss: invariants, %s, %s", now_us(), text);
        failures++;
        invariant_failures++;
    endtask

    always @(en or dout or ready or en_ref or en_pre or en_lat or sequencer_ready or code or fine
            or quarter or isolate or trim or cal or bare_code or bare_fine or bare_quarter
            or bare_isolate) begin
        #0.001;
        if (checking) begin
            if (en === 1'b0 && dout !== 1'b0)
                broken($sformatf("dout %b while en is low", dout));
            if (en === 1'b0 && {code, fine, quarter, isolate} !== 6'b0)
                broken($sformatf("code %b fine %b quarter %b isolate %b while en is low", code, fine,
                    quarter, isolate));
            if (en === 1'b0 && {bare_code, bare_fine, bare_quarter, bare_isolate} !== 6'b0)
                broken("bare sequencer's level or steers high while en is low");
            if (en === 1'b1 && edges >= REF_EDGE && !searching) begin
                if (code !== trim || fine !== cal || bare_code !== trim || bare_fine !== cal)
                    broken($sformatf("manual mode, code %b fine %b against trim %b cal %b", code, fine,
                        trim, cal));
                if ({quarter, isolate, bare_quarter, bare_isolate} !== 4'b0)
                    broken("quarter or isolate high in manual mode");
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

    always @(en_ref or en_pre or en_lat or sequencer_ready or ready or dout or code or fine or quarter
            or isolate or wake_clock or stage_clock or position_clock or bare_ready or bare_code
            or bare_fine)
        changes++;

    // GATED CLOCKS
    int wake_pulses = 0;
    int search_pulses = 0;

    always @(posedge wake_clock)
        if (en === 1'b1)
            wake_pulses++;

    // The position's own gates together give the search one clock pulse on every edge.
    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : position_pulses
        always @(posedge position_clock[bit_index])
            if (en === 1'b1)
                search_pulses++;
    end

    // Each stage of the timeline has a gate of its own, which must pass exactly one edge of a
    // wake, the one on which its stage rises. Stage 0 is sync_first and rises on edge 1, the
    // last is ready.
    int stage_pulses [0:7];

    for (genvar stage = 0; stage < 8; stage++) begin : stage_pulse_counts
        always @(posedge stage_clock[stage])
            if (en === 1'b1)
                stage_pulses[stage]++;
    end

    always @(en)
        if (en !== 1'b1) begin
            wake_pulses = 0;
            search_pulses = 0;
            foreach (stage_pulses[stage])
                stage_pulses[stage] = 0;
        end

    task automatic expect_stages();
        int expected;
        if (en !== 1'b1)
            return;
        foreach (stage_pulses[stage]) begin
            expected = (stage < 7) ? edges >= stage + 1 : edges >= ready_edge();
            if (stage_pulses[stage] != expected)
                miss($sformatf("edge %0d, %0d pulses of timeline stage %0d, expected %0d", edges,
                    stage_pulses[stage], stage, expected));
        end
    endtask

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
        expect_output("ready", sequencer_ready, edges >= ready_edge(), place);
        expect_output("model ready", ready, edges >= ready_edge(), place);
        expect_output("bare ready", bare_ready, edges >= ready_edge(), place);
    endtask

    task automatic expect_cleared(input string where);
        expect_output("en_ref", en_ref, 1'b0, where);
        expect_output("en_pre", en_pre, 1'b0, where);
        expect_output("en_lat", en_lat, 1'b0, where);
        expect_output("ready", sequencer_ready, 1'b0, where);
        expect_output("dout", dout, 1'b0, where);
        if ({code, fine, quarter, isolate, bare_code, bare_fine, bare_quarter, bare_isolate}
                !== 12'b0)
            miss($sformatf("%s, level or steers not cleared", where));
    endtask

    // LEVELS OF THE SEARCH
    // trials holds the level in force from edge 2, then after each step's vote; the last is the
    // final level.
    logic [3:0] trials [0:STEPS];
    logic [3:0] bare_trials [0:STEPS];
    int certain = STEPS;                    // trials known up to this index

    function automatic int applied(input logic after_falling);
        int count;
        count = 0;
        for (int step = 0; step < STEPS; step++)
            if (edges + after_falling > LAST_VOTE_EDGE + step * STEP_EDGES)
                count++;
        return count;
    endfunction

    task automatic expect_level(input string name, input logic [2:0] level_code,
            input logic level_fine, input logic level_quarter, input logic level_isolate,
            input logic [3:0] level, input logic steering, input string where);
        if (level_code !== level[3:1] || level_fine !== !level[0] || level_quarter !== steering
                || level_isolate !== steering)
            miss($sformatf("%s, %s code %b fine %b quarter %b isolate %b, level %0d, steers %b expected",
                where, name, level_code, level_fine, level_quarter, level_isolate, level,
                steering));
    endtask

    // Checks the level in force half a period's sample after each edge of an autotrim wake.
    task automatic expect_search(input logic after_falling);
        int done;
        string place;
        if (en !== 1'b1 || !searching || edges < REF_EDGE)
            return;
        done = applied(after_falling);
        place = $sformatf("%s edge %0d", after_falling ? "after falling" : "after rising", edges);
        if (done <= certain)
            expect_level("model", code, fine, quarter, isolate, trials[done], done < STEPS, place);
        else if (quarter !== (done < STEPS) || isolate !== (done < STEPS))
            miss($sformatf("%s, quarter %b isolate %b after %0d steps", place, quarter, isolate,
                done));
        expect_level("bare", bare_code, bare_fine, bare_quarter, bare_isolate, bare_trials[done],
            done < STEPS, place);
    endtask

    always @(posedge strobe) begin
        #(SAMPLE_AFTER);
        if (checking) begin
            expect_search(1'b0);
            expect_stages();
        end
    end

    always @(negedge strobe) begin
        #(SAMPLE_AFTER);
        if (checking)
            expect_search(1'b1);
    end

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
    // The wake pattern flips the input between +-10 mV on every falling edge while pattern_on.
    logic pattern_on = 1'b0;

    always @(negedge strobe)
        if (pattern_on)
            apply(inp > inn ? -OVERDRIVE_V : OVERDRIVE_V);

    task automatic apply(input real difference);
        inp = COMMON_MODE + 0.5 * difference;
        inn = COMMON_MODE - 0.5 * difference;
    endtask

    function automatic logic model_decision();
        return ((isolate === 1'b1 ? 0.0 : inp - inn) - dut.offset_v(code, fine, quarter)) > 0.0;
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
    function automatic logic [11:0] outputs();
        return {en_ref, en_pre, en_lat, sequencer_ready, ready, dout, code, fine, quarter, isolate};
    endfunction

    task automatic hold(input string where);
        int changes_before;
        logic [11:0] state_before;
        #(PERIOD);
        changes_before = changes;
        state_before = outputs();
        #(HOLD);
        if (changes != changes_before)
            miss($sformatf("%s, %0d output changes with the strobe stopped", where,
                changes - changes_before));
        if (outputs() !== state_before)
            miss($sformatf("%s, outputs moved from %b to %b with the strobe stopped", where,
                state_before, outputs()));
        running = 1'b1;
    endtask

    // SEARCH PLAN
    // The reference search takes each vote as the model decides it at zero input, and the best
    // level is the highest whose offset, less q, is below zero.
    int draw_seed = 11;
    int judged = 0;
    int skipped = 0;
    real lowest_residual = 1.0;
    real highest_residual = -1.0;

    function automatic real normal(input real sigma);
        return sigma * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic draw_sample(input real pair_v, input real noise_v, input int noise_seed);
        real common;
        common = normal(COMMON_SIGMA);
        dut.pair_offset_v = pair_v;
        for (int stack = 0; stack < STACKS; stack++) begin
            dut.unit_error_n[stack] = common + normal(UNIT_SIGMA);
            dut.unit_error_p[stack] = common + normal(UNIT_SIGMA);
        end
        dut.half_error = common + normal(HALF_SIGMA);
        dut.quarter_error = common + normal(QUARTER_SIGMA);
        dut.noise_rms_v = noise_v;
        dut.noise_seed = noise_seed;
    endtask

    function automatic real level_offset(input logic [3:0] level, input logic steered);
        return dut.offset_v(level[3:1], !level[0], steered);
    endfunction

    function automatic logic [3:0] best_level();
        logic [3:0] best;
        best = 4'd0;
        for (int level = 0; level < LEVELS; level++)
            if (level_offset(level[3:0], 1'b1) < 0.0)
                best = level[3:0];
        return best;
    endfunction

    function automatic logic monotone();
        for (int level = 1; level < LEVELS; level++)
            if (level_offset(level[3:0], 1'b1) <= level_offset(level[3:0] - 4'd1, 1'b1))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic logic near_trip(input logic [3:0] level, input real margin_v);
        real distance;
        distance = level_offset(level, 1'b1);
        return (distance < 0.0 ? -distance : distance) < margin_v;
    endfunction

    // Fills trials from the model and returns whether any tested level lies within margin_v of
    // its trip point. Levels after the first such step are not certain, and only the steers are
    // checked there.
    function automatic logic plan_search(input real margin_v);
        logic [3:0] level, tested;
        level = START_LEVEL;
        certain = STEPS;
        for (int step = 0; step < STEPS; step++) begin
            trials[step] = level;
            tested = START_LEVEL >> step;
            if (certain == STEPS && near_trip(level, margin_v))
                certain = step;
            if (level_offset(level, 1'b1) >= 0.0)
                level = level & ~tested;
            level = level | (tested >> 1);
        end
        trials[STEPS] = level;
        return certain != STEPS;
    endfunction

    // Final levels that the search can reach when each vote within margin_v may go either way.
    function automatic logic [LEVELS-1:0] reachable(input logic [3:0] level, input int step,
            input real margin_v);
        logic [3:0] tested;
        logic [LEVELS-1:0] found;
        real distance;
        if (step == STEPS)
            return 16'b1 << level;
        tested = START_LEVEL >> step;
        distance = level_offset(level, 1'b1);
        found = '0;
        if (distance < 0.0 || near_trip(level, margin_v))
            found |= reachable(level | (tested >> 1), step + 1, margin_v);
        if (distance >= 0.0 || near_trip(level, margin_v))
            found |= reachable((level & ~tested) | (tested >> 1), step + 1, margin_v);
        return found;
    endfunction

    // The same search on the bare sequencer, from the driven votes.
    logic votes [0:STEPS-1];
    logic driving = 1'b0;

    task automatic plan_votes();
        logic [3:0] level, tested;
        level = START_LEVEL;
        for (int step = 0; step < STEPS; step++) begin
            bare_trials[step] = level;
            tested = START_LEVEL >> step;
            if (!votes[step])
                level = level & ~tested;
            level = level | (tested >> 1);
        end
        bare_trials[STEPS] = level;
    endtask

    // Each vote is driven from DOUT_VALID after its rising edge and inverted from DOUT_SPOILED,
    // so a sequencer that samples anywhere but the falling edge reads the wrong value. The edges
    // between votes carry random values, which the search must ignore.
    always @(posedge strobe) begin
        int step;
        logic value;
        #(DOUT_VALID);
        if (driving) begin
            step = (edges - FIRST_VOTE_EDGE) / STEP_EDGES;
            if (edges >= FIRST_VOTE_EDGE && step < STEPS && (edges - FIRST_VOTE_EDGE) % STEP_EDGES == 0)
                value = votes[step];
            else
                value = $urandom & 1;
            bare_dout = value;
            #(DOUT_SPOILED - DOUT_VALID);
            if (driving)
                bare_dout = !value;
        end
    end

    initial begin
        foreach (votes[step])
            votes[step] = 1'b0;
        plan_votes();
        void'(plan_search(0.0));
    end

    // An autotrim wake from sleep, followed to a few edges past ready, with the final level and
    // the first decision after ready judged. A draw with a vote within margin_v of its trip point
    // is only held to the levels that the search can reach.
    task automatic search_wake(input string where, input real phase, input real margin_v);
        logic [3:0] best, picked;
        logic [LEVELS-1:0] allowed;
        logic judge;
        real residual;
        logic result, expected;
        judge = !plan_search(margin_v);
        allowed = reachable(START_LEVEL, 0, margin_v);
        sleep();
        autotrim = 1'b1;
        raise_en(phase);
        follow(SEARCH_READY_EDGE, where);
        decide(result, expected);
        if (edges != SEARCH_READY_EDGE + 1)
            miss($sformatf("%s, first decision on edge %0d", where, edges));
        if (!known(result))
            miss($sformatf("%s, first decision after ready unknown", where));
        else if (result !== expected)
            miss($sformatf("%s, first decision after ready %b, expected %b", where, result, expected));
        follow(SEARCH_READY_EDGE + 2, where);

        picked = {code, !fine};
        best = best_level();
        if (!allowed[picked])
            miss($sformatf("%s, picked level %0d, which no outcome of the votes reaches (%b)", where,
                picked, allowed));
        if (!judge) begin
            skipped++;
        end else begin
            judged++;
            if (!monotone())
                $display("note: %s, levels of this draw not monotone", where);
            if (picked !== best)
                miss($sformatf("%s, picked level %0d, best level %0d", where, picked, best));
            if (picked !== trials[STEPS])
                miss($sformatf("%s, picked level %0d, reference search %0d", where, picked,
                    trials[STEPS]));
            residual = dut.offset_v(code, fine);
            if (best != 4'd0 && best != 4'd15) begin
                if (residual < lowest_residual)
                    lowest_residual = residual;
                if (residual > highest_residual)
                    highest_residual = residual;
            end
        end
    endtask

    // Follows an autotrim wake to ready and checks that the level is the planned one.
    task automatic finish_search(input string where);
        follow(SEARCH_READY_EDGE + 2, where);
        if ({code, !fine} !== trials[STEPS])
            miss($sformatf("%s, level %0d at the end, planned %0d", where, {code, !fine},
                trials[STEPS]));
    endtask

    // The stretch from one gated clock count to the next, for the clock gate checks.
    task automatic expect_pulses(input string where, input int wake_expected,
            input int search_expected);
        if (wake_pulses != wake_expected || search_pulses != search_expected)
            miss($sformatf("%s, %0d timeline and %0d search clock pulses, expected %0d and %0d", where,
                wake_pulses, search_pulses, wake_expected, search_expected));
    endtask

    // CASES
    real phases [0:6] = '{1.0, 137.0, 499.0, 500.0, 501.0, 862.0, 999.0};
    int drop_edges [0:4] = '{1, 3, 5, 8, 10};
    int search_drops [0:9] = '{2, 3, 5, 6, 7, 10, 14, 18, 20, 21};
    real drop_phases [0:9] = '{300.0, 300.0, 300.0, 600.0, 300.0, 700.0, 300.0, 700.0, 300.0,
        300.0};
    int search_stops [0:8] = '{3, 5, 6, 7, 10, 13, 18, 19, 20};
    real toggle_phases [0:3] = '{300.0, 700.0, 300.0, 700.0};
    int toggle_edges [0:3] = '{2, 6, 14, 21};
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

        // SEARCH ON MISMATCH DRAWS
        // The wake pattern runs at the pins through the search, which must not see it.
        begin_case("search draws");
        pattern_on = 1'b1;
        trim = 3'd1;
        cal = 1'b1;
        for (int draw = 0; draw < QUIET_DRAWS + 2; draw++) begin
            if (draw == QUIET_DRAWS)
                draw_sample(0.040, 0.0, 1);
            else if (draw == QUIET_DRAWS + 1)
                draw_sample(-0.040, 0.0, 1);
            else
                draw_sample(normal(PAIR_SIGMA_V), 0.0, 1);
            where = $sformatf("draw %0d, pair offset %0.2f mV", draw, dut.pair_offset_v * 1.0e3);
            search_wake(where, phases[draw % 7], QUIET_MARGIN_V);
        end
        if (trials[STEPS] !== 4'd15)
            miss("the last draw, -40 mV, did not end on level 15");
        end_case();

        begin_case("search draws with noise");
        for (int draw = 0; draw < NOISY_DRAWS; draw++) begin
            draw_sample(normal(PAIR_SIGMA_V), NOISE_V, 100 + draw);
            where = $sformatf("noisy draw %0d, pair offset %0.2f mV", draw,
                dut.pair_offset_v * 1.0e3);
            search_wake(where, phases[draw % 7], NOISE_MARGIN * NOISE_V);
        end
        $display("note: %0d draws judged against the best level, %0d with a vote within the noise",
            judged, skipped);
        $display("note: those %0d only against the levels that the votes can reach", skipped);
        $display("note: residual of the judged draws inside the span from %0.3f to %0.3f mV",
            lowest_residual * 1.0e3, highest_residual * 1.0e3);
        end_case();

        // Every later case runs on one quiet draw near the middle of the span.
        draw_sample(0.003, 0.0, 1);
        if (plan_search(QUIET_MARGIN_V))
            miss("the draw for the later cases has a vote at its trip point");

        // VOTES AND SAMPLING EDGE
        begin_case("votes");
        driving = 1'b1;
        votes = '{1'b1, 1'b0, 1'b1, 1'b0};
        plan_votes();
        search_wake("votes 1, 0, 1, 0", 300.0, QUIET_MARGIN_V);
        if (bare_trials[STEPS] !== 4'd10 || {bare_code, !bare_fine} !== 4'd10)
            miss($sformatf("votes 1, 0, 1, 0, bare level %0d, expected 10", {bare_code, !bare_fine}));
        votes = '{1'b0, 1'b1, 1'b0, 1'b1};
        plan_votes();
        search_wake("votes 0, 1, 0, 1", 700.0, QUIET_MARGIN_V);
        if ({bare_code, !bare_fine} !== 4'd5)
            miss($sformatf("votes 0, 1, 0, 1, bare level %0d, expected 5", {bare_code, !bare_fine}));
        votes = '{1'b1, 1'b1, 1'b1, 1'b1};
        plan_votes();
        search_wake("all votes 1", 500.0, QUIET_MARGIN_V);
        if ({bare_code, !bare_fine} !== 4'd15)
            miss($sformatf("all votes 1, bare level %0d, expected 15", {bare_code, !bare_fine}));
        votes = '{1'b0, 1'b0, 1'b0, 1'b0};
        plan_votes();
        search_wake("all votes 0", 500.0, QUIET_MARGIN_V);
        if ({bare_code, !bare_fine} !== 4'd0)
            miss($sformatf("all votes 0, bare level %0d, expected 0", {bare_code, !bare_fine}));
        driving = 1'b0;
        bare_dout = 1'b0;
        plan_votes();
        end_case();

        // EN DROPPED DURING THE SEARCH
        begin_case("en dropped during the search");
        foreach (search_drops[drop]) begin
            foreach (low_times[low]) begin
                where = $sformatf("dropped %0.0f ns after edge %0d for %0.0f ns", drop_phases[drop],
                    search_drops[drop], low_times[low]);
                sleep();
                autotrim = 1'b1;
                raise_en(300.0);
                follow(search_drops[drop] - 1, where);
                @(posedge strobe);
                #(drop_phases[drop]);
                drop_en(where);
                #(low_times[low]);
                en = 1'b1;
                finish_search(where);
            end
        end
        end_case();

        // AUTOTRIM CHANGED WHILE EN IS HIGH
        begin_case("autotrim changed");
        sleep();
        autotrim = 1'b1;
        raise_en(300.0);
        foreach (toggle_edges[toggle]) begin
            follow(toggle_edges[toggle] - 1, "autotrim toggled during the search");
            @(posedge strobe);
            #(toggle_phases[toggle]);
            autotrim = !autotrim;
            trim = trim + 3'd3;
            cal = !cal;
        end
        finish_search("autotrim toggled during the search");

        sleep();
        autotrim = 1'b0;
        raise_en(300.0);
        follow(REF_EDGE, "autotrim raised after edge 2");
        #(200.0);
        autotrim = 1'b1;
        follow(SEARCH_READY_EDGE + 2, "autotrim raised after edge 2");
        if (searching)
            miss("autotrim raised after edge 2 started a search");

        sleep();
        autotrim = 1'b0;
        raise_en(300.0);
        follow(REF_EDGE - 1, "autotrim raised before edge 2");
        #(400.0);
        autotrim = 1'b1;
        finish_search("autotrim raised before edge 2");
        if (!searching)
            miss("autotrim raised before edge 2 did not start a search");

        sleep();
        autotrim = 1'b1;
        raise_en(300.0);
        follow(REF_EDGE - 1, "autotrim dropped before edge 2");
        #(400.0);
        autotrim = 1'b0;
        follow(READY_EDGE + 2, "autotrim dropped before edge 2");
        if (searching)
            miss("autotrim dropped before edge 2 still searched");
        end_case();

        // STROBE STOPPED DURING THE SEARCH
        // Stopped in the high half the strobe parks low after the falling edge; stopped in the low
        // half it parks high after the next rising edge, before that edge's vote is sampled.
        begin_case("strobe stopped during the search");
        foreach (search_stops[stop]) begin
            for (int half = 0; half < 2; half++) begin
                where = $sformatf("stopped %0s after edge %0d", half ? "low half" : "high half",
                    search_stops[stop]);
                sleep();
                autotrim = 1'b1;
                raise_en(300.0);
                follow(search_stops[stop], where);
                if (half)
                    #(PERIOD / 2.0);
                running = 1'b0;
                hold(where);
                finish_search(where);
            end
        end
        end_case();

        // CLOCK GATES
        begin_case("clock gates");
        sleep();
        autotrim = 1'b1;
        raise_en(300.0);
        follow(REF_EDGE + 1, "search wake");
        expect_pulses("edge 3 of a search wake", 3, 1);
        follow(LAT_EDGE + 5, "search wake");
        expect_pulses("edge 9 of a search wake", 7, 7);
        follow(SEARCH_READY_EDGE - 1, "search wake");
        expect_pulses("edge 20 of a search wake", 7, 18);
        follow(SEARCH_READY_EDGE + 10, "search wake");
        expect_pulses("ten edges after ready, search wake", 8, 19);
        sleep();
        autotrim = 1'b0;
        raise_en(300.0);
        follow(READY_EDGE + 10, "manual wake");
        expect_pulses("ten edges after ready, manual wake", READY_EDGE, 0);
        end_case();
        pattern_on = 1'b0;
        autotrim = 1'b0;
        trim = 3'd4;
        cal = 1'b0;
        apply(0.0);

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
