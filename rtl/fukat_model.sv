// Real-number model of the fukat comparator macro around its own wake sequencer.
`timescale 1ns / 1ps

module fukat_model #(
    // PREAMP AND CAT
    parameter real UNIT_A = 18.0e-9,        // bleed current of one CAT unit stack
    parameter real HALF_A = 8.7e-9,         // bleed current that cal moves from outn to outp
    parameter real QUARTER_A = 4.5e-9,      // bleed current that quarter moves from outn to outp
    parameter real GM_S = 4.9e-6,           // pair transconductance, I(outn) - I(outp) per volt
    parameter real GAIN = 2.38,             // differential gain into the latch
    // LATCH
    parameter real LATCH_OFFSET_V = 0.0,    // at the latch inputs
    parameter real TAU_S = 0.5e-9,          // regeneration time constant
    parameter real FIXED_DELAY_S = 1.5e-9,  // strobe to dout, less regeneration
    parameter real SWING_V = 0.9,           // latch difference at which regeneration ends
    // SUPPLY CURRENT
    parameter real LEAK_A = 0.5e-9,         // every domain off
    parameter real REF_A = 0.77e-6,
    parameter real LINE_A = 0.23e-6,        // the preamp's bleed line, which runs from nbias
    parameter real PRE_A = 1.38e-6,
    parameter real LATCH_IDLE_A = 0.0,      // en_lat high, strobe low
    parameter real LATCH_CHARGE_C = 0.1e-12,  // per strobe period
    // SETTLING
    parameter real REF_START_S = 1.3e-6,    // en_ref to reference current within 2%
    parameter real PRE_SETTLE_S = 2.0e-6,   // en_pre to preamp output within 0.5 mV at the input
    parameter real TRIM_SETTLE_S = 2.4e-6   // trim or cal change to the same
) (
    input  real        inp,
    input  real        inn,
    input  logic       strobe,
    input  logic       en,
    input  logic       autotrim,
    input  logic [2:0] trim,
    input  logic       cal,
    output logic       dout,
    output logic       ready,
    output logic [2:0] code,
    output logic       fine,
    output real        ivdda
);

    localparam real NS = 1.0e9;
    localparam real NEVER = 1.0e30;
    localparam real LONGEST_S = 400.0e-9;   // a decision not resolved by then is metastable
    localparam int STACKS = 7;              // unit stacks on each side, one, two and four per bit

    logic en_ref, en_pre, en_lat, quarter, isolate;

    fukat_wake sequencer (
        .strobe   (strobe),
        .en       (en),
        .autotrim (autotrim),
        .trim     (trim),
        .cal      (cal),
        .dout     (dout),
        .en_ref   (en_ref),
        .en_pre   (en_pre),
        .en_lat   (en_lat),
        .ready    (ready),
        .code     (code),
        .fine     (fine),
        .quarter  (quarter),
        .isolate  (isolate)
    );

    // SAMPLE MISMATCH
    // Zero except in the trim-yield study, which draws them for each sample.
    real pair_offset_v = 0.0;               // everything outside the CAT, at the input
    real unit_error_n [0:STACKS-1];         // relative, outn side, bit 0 first
    real unit_error_p [0:STACKS-1];         // relative, outp side
    real half_error = 0.0;                  // relative, steered half of the cal unit
    real quarter_error = 0.0;               // relative, steered quarter of the search's unit
    real noise_rms_v = 0.0;
    int  noise_seed = 1;

    initial begin
        for (int stack = 0; stack < STACKS; stack++) begin
            unit_error_n[stack] = 0.0;
            unit_error_p[stack] = 0.0;
        end
    end

    // OFFSET
    // The CAT's designed binary weights times the measured unit: bit b switches 2**b stacks onto
    // outn, and the inverted bit the same number onto outp.
    function automatic real bleed_difference_a(input logic [2:0] code, input logic cal_high,
            input logic quarter_high);
        real units;
        int stack;
        units = 0.0;
        stack = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            for (int finger = 0; finger < (1 << bit_index); finger++) begin
                if (code[bit_index])
                    units += 1.0 + unit_error_n[stack];
                else
                    units -= 1.0 + unit_error_p[stack];
                stack++;
            end
        end
        return UNIT_A * units - (cal_high ? 2.0 * HALF_A * (1.0 + half_error) : 0.0)
            - (quarter_high ? 2.0 * QUARTER_A * (1.0 + quarter_error) : 0.0);
    endfunction

    function automatic real offset_v(input logic [2:0] code, input logic cal_high,
            input logic quarter_high = 1'b0);
        return pair_offset_v + LATCH_OFFSET_V / GAIN
            + bleed_difference_a(code, cal_high, quarter_high) / GM_S;
    endfunction

    function automatic real decision_delay_s(input real latch_v);
        real magnitude;
        magnitude = (latch_v < 0.0) ? -latch_v : latch_v;
        if (magnitude >= SWING_V)
            return FIXED_DELAY_S;
        if (magnitude < 1.0e-12)
            return NEVER;
        return FIXED_DELAY_S + TAU_S * $ln(SWING_V / magnitude);
    endfunction

    // SETTLING
    real ref_on_at = NEVER;
    real pre_on_at = NEVER;
    real trim_changed_at = 0.0;

    always @(en_ref) ref_on_at = (en_ref === 1'b1) ? $realtime : NEVER;
    always @(en_pre) pre_on_at = (en_pre === 1'b1) ? $realtime : NEVER;
    always @(code or fine or quarter) trim_changed_at = $realtime;

    // The preamp settles while the reference starts. Counted one after the other, the two times
    // put the first settled decision of a wake after edge 6 at tt and ss_cold, where the macro on
    // transistors already decides within 0.05 mV of its settled output.
    function automatic logic settled();
        real reference_up, preamp_up;
        reference_up = ref_on_at + REF_START_S * NS;
        preamp_up = pre_on_at + PRE_SETTLE_S * NS;
        return en_ref === 1'b1 && en_pre === 1'b1 && (^{code, fine, quarter, isolate}) !== 1'bx
            && $realtime >= reference_up && $realtime >= preamp_up
            && $realtime >= trim_changed_at + TRIM_SETTLE_S * NS;
    endfunction

    // DECISIONS
    // A decision taken before the blocks have settled, or one that does not resolve, drives dout
    // unknown, so a bench that reads it fails instead of passing on a guess. isolate holds the
    // pair's gates together, which leaves the model's own noise.
    real input_v, latch_v, delay_s;
    logic decision;

    always @(posedge strobe) begin
        if (en_lat === 1'b1) begin
            input_v = (isolate === 1'b1) ? 0.0 : inp - inn;
            if (noise_rms_v > 0.0)
                input_v += noise_rms_v * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            latch_v = GAIN * (input_v - offset_v(code, fine, quarter === 1'b1));
            delay_s = decision_delay_s(latch_v);
            decision = (settled() && delay_s <= LONGEST_S) ? (latch_v > 0.0) : 1'bx;
            #((delay_s <= LONGEST_S ? delay_s : FIXED_DELAY_S) * NS);
            if (en_lat === 1'b1)
                dout = decision;
        end
    end

    // The SR latch holds dout low while the latch domain is off.
    always @(en_lat) begin
        if (en_lat !== 1'b1)
            dout = (en_lat === 1'b0) ? 1'b0 : 1'bx;
    end

    // SUPPLY CURRENT
    // The latch draws its charge once a strobe period; two periods without an edge count as
    // stopped.
    real last_edge = -NEVER;
    real period_s = 1.0e-6;
    logic strobing = 1'b0;

    always @(posedge strobe) begin
        if (last_edge > 0.0)
            period_s = ($realtime - last_edge) / NS;
        last_edge = $realtime;
        strobing = 1'b1;
        fork
            begin
                #(2.0 * period_s * NS);
                if ($realtime - last_edge >= 2.0 * period_s * NS - 1.0)
                    strobing = 1'b0;
            end
        join_none
    end

    always @* begin
        ivdda = LEAK_A;
        if (en_ref === 1'b1)
            ivdda += REF_A + LINE_A;
        if (en_pre === 1'b1)
            ivdda += PRE_A;
        if (en_lat === 1'b1)
            ivdda += LATCH_IDLE_A + (strobing ? LATCH_CHARGE_C / period_s : 0.0);
    end

endmodule
