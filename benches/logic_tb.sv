// Logic bench: the controller around the channel model

`timescale 1ns / 1ps

module logic_tb;

    localparam int CASES              = 20;
    localparam int MID_CODE           = 32;
    localparam int TOP_CODE           = 63;
    localparam int CALIBRATION_CYCLES = 20;
    localparam int COMPARISONS        = 16;
    localparam int RESET_CLOCKS       = 10;
    localparam int START_UP_CLOCKS    = 1500;
    localparam int READ_CLOCKS        = 60;

    // Trim limits: half a code each for quantisation and the rounded mean,
    // the budget's noise line at 3 sigma, and the trim_mismatch row
    localparam real BRACKET_CODES      = 1.0;
    localparam real NOISE_PCT          = 0.15;
    localparam real MISMATCH_LIMIT_PCT = 0.5;

    // A match this many codes from mid code lies eight codes past either end of the bank
    localparam real BEYOND_CODES = 40.0;

    // Outputs in reset, in the order of ctrl_cosim
    localparam logic [16:0] RESET_OUTPUTS = {1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 6'd32, 1'b0, 1'b1, 1'b0};

    // Clock
    // The edges sit 5 ns off the model's 10 ns steps, so the model never
    // samples a gate in the same time step as the register that drives it.
    logic clk = 1'b0;
    initial begin
        #5;
        forever #50 clk = ~clk;
    end

    // Controller and channel model
    logic rst_n = 1'b0;
    logic cmp;
    logic pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, sample, cal, clip;
    logic [5:0] trima;
    logic [16:0] outputs;
    real out_a, out_b;

    assign outputs = {pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, trima, sample, cal, clip};

    ctrl controller (.*);

    channel_model dut (
        .pix_rst, .tx, .sel, .az, .crst, .vpsel, .swap, .cmpclk, .trima,
        .charge_a (0.0), .charge_b (0.0), .vpix_ripple (0.0),
        .out_a, .out_b, .cmp
    );

    // Keep the parameters as loaded from the file
    real loaded_gain_a, loaded_gain_b, loaded_cmp_offset, loaded_offset_a, loaded_offset_b;
    initial begin
        #1;
        loaded_gain_a     = dut.gain_a;
        loaded_gain_b     = dut.gain_b;
        loaded_cmp_offset = dut.cmp_offset;
        loaded_offset_a   = dut.offset_a;
        loaded_offset_b   = dut.offset_b;
    end

    // Sequence monitor, sampled mid-cycle
    int violations, az_falls, crst_falls, comparisons, transfers;
    logic last_az, last_crst, last_tx, last_cmpclk, last_swap;
    logic [5:0] last_trima;
    logic crst_due = 1'b0;

    task automatic violation(input string rule);
        violations++;
        if (violations <= 10) $display("  sequence fault at %0.1f us: %s", $realtime / 1000.0, rule);
    endtask

    always @(negedge clk) begin
        if (!rst_n) begin
            crst_due = 1'b0;
        end else begin
            if ($isunknown(outputs)) violation($sformatf("unknown output %b", outputs));

            // CRST falls exactly one clock after AZ in calibration
            if (last_crst && !crst) begin
                crst_falls++;
                if (!crst_due) violation("CRST fell without AZ falling one clock before");
            end else if (crst_due) begin
                violation("CRST did not fall one clock after AZ");
            end
            crst_due = cal && last_az && !az;
            if (crst_due) az_falls++;

            // TX only while AZ is low
            if (tx && az) violation("TX high while AZ is high");

            // SWAP and TRIMA only change while AZ and CRST are high
            // A change on the edge at which AZ and CRST rise is accepted, because
            // both are high from that edge on and the comparison is already over.
            if ((swap !== last_swap || trima !== last_trima) && !(az && crst))
                violation($sformatf("SWAP %b or TRIMA %0d changed with AZ %b and CRST %b", swap, trima, az, crst));

            if (cmpclk && !last_cmpclk) comparisons++;
            if (tx && !last_tx) transfers++;
        end
        {last_az, last_crst, last_tx, last_cmpclk, last_swap, last_trima} = {az, crst, tx, cmpclk, swap, trima};
    end

    // Case results
    int cases, failures;
    string misses = "";

    task automatic verdict(input string name, input string reasons);
        cases++;
        if (reasons == "") begin
            $display("case %s: pass", name);
        end else begin
            failures++;
            misses = {misses, " ", name};
            $display("case %s: miss (%s)", name, reasons.substr(2, reasons.len() - 1));
        end
    endtask

    // Put the controller in reset and restore the loaded parameters with the noise off
    task automatic begin_case(input string name);
        $display("");
        $display("running %s", name);
        @(posedge clk) #30 rst_n = 1'b0;
        dut.gain_a     = loaded_gain_a;
        dut.gain_b     = loaded_gain_b;
        dut.cmp_offset = loaded_cmp_offset;
        dut.offset_a   = loaded_offset_a;
        dut.offset_b   = loaded_offset_b;
        dut.noise_on   = 0.0;
    endtask

    // Set port A's gain against port B's, in percent
    task automatic set_mismatch(input real percent);
        dut.gain_a = dut.gain_b * (1.0 + percent / 100.0);
    endtask

    // Place the match a number of codes from mid code
    task automatic set_match(input real codes);
        dut.gain_a = dut.gain_b / (1.0 + dut.trim_step_a * codes);
    endtask

    // Release reset away from the clock edge
    task automatic release_reset;
        repeat (RESET_CLOCKS) @(posedge clk);
        #30 rst_n = 1'b1;
    endtask

    // Wait for the end of calibration and a number of reads
    task automatic run_start_up(input int reads, output bit ended);
        int clocks, first;
        clocks = 0;
        @(negedge clk);
        while (cal && clocks < START_UP_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        ended = !cal;
        first = transfers;
        clocks = 0;
        while (ended && transfers - first < reads && clocks < reads * READ_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        if (transfers - first < reads) ended = 1'b0;
        repeat (30) @(negedge clk);
    endtask

    // Clamp to the bank's codes
    function automatic int clamp_code(input real code);
        clamp_code = code < 0 ? 0 : code > TOP_CODE ? TOP_CODE : int'(code);
    endfunction

    function automatic real clamp_crossing(input real code);
        clamp_crossing = code < 0 ? 0.0 : code > TOP_CODE ? real'(TOP_CODE) : code;
    endfunction

    // Registers of the case without port offsets
    int reference_straight = -1, reference_swapped = -1;

    // Judge a start-up search against the parameters it ran with
    // The straight register keeps a bit on a tie, so it ends at the floor of
    // its crossing, and the swapped one at the last code below its own.
    task automatic judge_search(input string name, input real noise_pct, input bit against_reference,
                                input bit ended, input int violations_before, input int comparisons_before,
                                input int az_falls_before, input string found);
        real step_trim, slope, match_code, offset_codes, straight_cross, swapped_cross, target;
        real tolerance, error, before_pct, after_pct;
        int straight_expected, swapped_expected, final_code, straight_code, swapped_code;
        int sequence_faults, searched, cycles;
        bit within_span;
        string reasons, noise, span, reference, limit_note;

        // Find each register's crossing from the model's parameters
        step_trim = dut.trim_step_a;
        slope = dut.cmp_coupling * dut.gain_a * dut.vpix_reset_a * dut.vpix_step * step_trim;
        match_code = MID_CODE + (dut.gain_b * dut.vpix_reset_b / (dut.gain_a * dut.vpix_reset_a) - 1.0) / step_trim;
        offset_codes = dut.cmp_offset / slope;
        straight_cross = match_code - offset_codes;
        swapped_cross = match_code + offset_codes;
        straight_expected = clamp_code($floor(straight_cross));
        swapped_expected = clamp_code($ceil(swapped_cross) - 1.0);
        within_span = straight_expected > 0 && straight_expected < TOP_CODE
              && swapped_expected > 0 && swapped_expected < TOP_CODE;
        target = within_span ? match_code : (clamp_crossing(straight_cross) + clamp_crossing(swapped_cross)) / 2.0;
        tolerance = BRACKET_CODES + noise_pct / (100.0 * step_trim);

        // Take the figures at the final code
        final_code = trima;
        straight_code = controller.straight_code;
        swapped_code = controller.swapped_code;
        error = final_code - target;
        before_pct = (dut.gain_a / dut.gain_b - 1.0) * 100.0;
        after_pct = (dut.gain_a * (1.0 + step_trim * (final_code - MID_CODE)) / dut.gain_b - 1.0) * 100.0;
        sequence_faults = violations - violations_before;
        searched = comparisons - comparisons_before;
        cycles = az_falls - az_falls_before;

        // Print the figures
        noise = "off";
        if (dut.noise_on > 0) noise = "on";
        span = "inside";
        reference = "the match";
        limit_note = "";
        if (!within_span) begin
            span = "beyond";
            reference = "the clamped mean";
            limit_note = ", not judged beyond the span";
        end
        $display("  mismatch before trim %+.3f%%, match at code %.2f, comparator offset %+.1f mV (%+.2f codes), noise %s",
                 before_pct, match_code, dut.cmp_offset * 1e3, offset_codes, noise);
        $display("  port offsets %+.1f mV and %+.1f mV, %s the span",
                 dut.offset_a * 1e3, dut.offset_b * 1e3, span);
        $display("  straight register %0d (noise-free %0d), swapped register %0d (noise-free %0d)",
                 straight_code, straight_expected, swapped_code, swapped_expected);
        $display("  final code %0d, %+.2f codes from %s at %.2f (limit %.2f)",
                 final_code, error, reference, target, tolerance);
        $display("  mismatch after trim %+.3f%% (limit %.1f%%%s), CLIP %b (expected %b)",
                 after_pct, MISMATCH_LIMIT_PCT, limit_note, clip, !within_span);
        $display("  %0d comparisons, %0d calibration cycles, %0d sequence faults", searched, cycles, sequence_faults);

        // Collect the reasons for a miss
        reasons = found;
        if (!ended) reasons = {reasons, ", start-up or reads did not end"};
        if (searched != COMPARISONS) reasons = {reasons, $sformatf(", %0d comparisons", searched)};
        if (cycles != CALIBRATION_CYCLES) reasons = {reasons, $sformatf(", %0d calibration cycles", cycles)};
        if (sequence_faults != 0) reasons = {reasons, ", sequence faults"};
        if (!(error <= tolerance + 1e-6 && error >= -tolerance - 1e-6)) reasons = {reasons, ", final code off the match"};
        if (within_span && !(after_pct <= MISMATCH_LIMIT_PCT && after_pct >= -MISMATCH_LIMIT_PCT))
            reasons = {reasons, ", mismatch after trim over the limit"};
        if (within_span && clip !== 1'b0) reasons = {reasons, ", CLIP raised inside the span"};
        if (!within_span && clip !== 1'b1) reasons = {reasons, ", CLIP low beyond the span"};
        if (against_reference) begin
            $display("  registers without port offsets: straight %0d, swapped %0d", reference_straight, reference_swapped);
            if (straight_code != reference_straight || swapped_code != reference_swapped)
                reasons = {reasons, ", port offsets moved a register"};
        end
        verdict(name, reasons);
    endtask

    // Run one start-up search and judge it
    task automatic trim_case(input string name, input real noise_pct, input bit against_reference);
        int violations_before, comparisons_before, az_falls_before;
        bit ended;
        release_reset();
        violations_before = violations;
        comparisons_before = comparisons;
        az_falls_before = az_falls;
        run_start_up(2, ended);
        judge_search(name, noise_pct, against_reference, ended, violations_before, comparisons_before,
                     az_falls_before, "");
    endtask

    // Reset in the middle of a search, then a clean search
    task automatic reset_case;
        int violations_before, comparisons_before, az_falls_before, clocks, wrong;
        bit ended;
        string found;
        begin_case("reset_mid_search");
        release_reset();
        comparisons_before = comparisons;
        clocks = 0;
        while (comparisons - comparisons_before < 6 && clocks < START_UP_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end

        // Assert reset with AZ and CRST low in the seventh comparison
        repeat (15) @(posedge clk);
        #30;
        $display("  reset at %0.1f us with AZ %b, CRST %b, VPSEL %b, TRIMA %0d, after %0d comparisons",
                 $realtime / 1000.0, az, crst, vpsel, trima, comparisons - comparisons_before);
        found = "";
        if (az || crst) found = {found, ", reset missed the comparison's hold"};
        rst_n = 1'b0;
        #1;
        wrong = outputs !== RESET_OUTPUTS;
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            wrong += outputs !== RESET_OUTPUTS;
        end
        $display("  outputs in reset %b (expected %b), %0d of %0d checks wrong", outputs, RESET_OUTPUTS,
                 wrong, RESET_CLOCKS + 1);
        if (wrong != 0) found = {found, ", outputs left their reset values"};

        violations_before = violations;
        comparisons_before = comparisons;
        az_falls_before = az_falls;
        @(posedge clk) #30 rst_n = 1'b1;
        run_start_up(2, ended);
        judge_search("reset_mid_search", 0.0, 1'b0, ended, violations_before, comparisons_before,
                     az_falls_before, found);
    endtask

    // Order of the sequence over a start-up and six reads
    task automatic sequence_case;
        int violations_before, comparisons_before, az_falls_before, crst_falls_before, transfers_before;
        bit ended;
        string reasons;
        begin_case("sequence_order");
        release_reset();
        violations_before = violations;
        comparisons_before = comparisons;
        az_falls_before = az_falls;
        crst_falls_before = crst_falls;
        transfers_before = transfers;
        run_start_up(6, ended);
        $display("  %0d calibration AZ falls, %0d CRST falls, %0d comparisons, %0d reads, %0d sequence faults",
                 az_falls - az_falls_before, crst_falls - crst_falls_before, comparisons - comparisons_before,
                 transfers - transfers_before, violations - violations_before);
        reasons = "";
        if (!ended) reasons = {reasons, ", start-up or reads did not end"};
        if (violations != violations_before) reasons = {reasons, ", sequence faults"};
        if (az_falls - az_falls_before != CALIBRATION_CYCLES) reasons = {reasons, ", wrong count of AZ falls"};
        if (crst_falls - crst_falls_before != CALIBRATION_CYCLES) reasons = {reasons, ", wrong count of CRST falls"};
        if (comparisons - comparisons_before != COMPARISONS) reasons = {reasons, ", wrong count of comparisons"};
        if (transfers - transfers_before < 6) reasons = {reasons, ", fewer than six reads"};
        verdict("sequence_order", reasons);
    endtask

    // Cases
    initial begin
        #2;
        $display("plan %0d cases", CASES);
        $display("parameters: gain_a %.5f, gain_b %.5f, trim step %.4f%%, comparator coupling %.3f, VPIXEL step %.3f V",
                 loaded_gain_a, loaded_gain_b, dut.trim_step_a * 100.0, dut.cmp_coupling, dut.vpix_step);

        begin_case("typical");
        trim_case("typical", 0.0, 1'b0);

        begin_case("gain_plus_2pct");
        set_mismatch(2.0);
        trim_case("gain_plus_2pct", 0.0, 1'b0);

        begin_case("gain_minus_2pct");
        set_mismatch(-2.0);
        trim_case("gain_minus_2pct", 0.0, 1'b0);

        // Comparator offsets of 15 mV with 2% either way
        begin_case("offset_plus_15mv_gain_plus_2pct");
        set_mismatch(2.0);
        dut.cmp_offset = 15e-3;
        trim_case("offset_plus_15mv_gain_plus_2pct", 0.0, 1'b0);

        begin_case("offset_plus_15mv_gain_minus_2pct");
        set_mismatch(-2.0);
        dut.cmp_offset = 15e-3;
        trim_case("offset_plus_15mv_gain_minus_2pct", 0.0, 1'b0);

        begin_case("offset_minus_15mv_gain_plus_2pct");
        set_mismatch(2.0);
        dut.cmp_offset = -15e-3;
        trim_case("offset_minus_15mv_gain_plus_2pct", 0.0, 1'b0);

        begin_case("offset_minus_15mv_gain_minus_2pct");
        set_mismatch(-2.0);
        dut.cmp_offset = -15e-3;
        trim_case("offset_minus_15mv_gain_minus_2pct", 0.0, 1'b0);

        begin_case("offset_plus_15mv");
        dut.cmp_offset = 15e-3;
        trim_case("offset_plus_15mv", 0.0, 1'b0);

        begin_case("offset_minus_15mv");
        dut.cmp_offset = -15e-3;
        trim_case("offset_minus_15mv", 0.0, 1'b0);

        // Three sigma of the comparator's 2.5 mV rms offset, near the span's edge
        begin_case("offset_plus_7p5mv_gain_minus_1p5pct");
        set_mismatch(-1.5);
        dut.cmp_offset = 7.5e-3;
        trim_case("offset_plus_7p5mv_gain_minus_1p5pct", 0.0, 1'b0);

        begin_case("offset_minus_7p5mv_gain_plus_1p5pct");
        set_mismatch(1.5);
        dut.cmp_offset = -7.5e-3;
        trim_case("offset_minus_7p5mv_gain_plus_1p5pct", 0.0, 1'b0);

        // Port offsets must leave both registers where they are without them
        begin_case("gain_plus_1pct");
        set_mismatch(1.0);
        trim_case("gain_plus_1pct", 0.0, 1'b0);
        reference_straight = controller.straight_code;
        reference_swapped = controller.swapped_code;

        begin_case("port_offsets_plus_5mv_minus_5mv");
        set_mismatch(1.0);
        dut.offset_a = 5e-3;
        dut.offset_b = -5e-3;
        trim_case("port_offsets_plus_5mv_minus_5mv", 0.0, 1'b1);

        begin_case("port_offsets_minus_5mv_plus_5mv");
        set_mismatch(1.0);
        dut.offset_a = -5e-3;
        dut.offset_b = 5e-3;
        trim_case("port_offsets_minus_5mv_plus_5mv", 0.0, 1'b1);

        // Noise on, with the noise line of the trim budget added to the tolerance
        begin_case("noise_gain_plus_1pct");
        set_mismatch(1.0);
        dut.noise_on = 1.0;
        trim_case("noise_gain_plus_1pct", NOISE_PCT, 1'b0);

        begin_case("noise_gain_minus_1pct");
        set_mismatch(-1.0);
        dut.noise_on = 1.0;
        trim_case("noise_gain_minus_1pct", NOISE_PCT, 1'b0);

        // Beyond the bank's span at each end
        begin_case("beyond_span_port_a_high");
        set_match(-BEYOND_CODES);
        trim_case("beyond_span_port_a_high", 0.0, 1'b0);

        begin_case("beyond_span_port_a_low");
        set_match(BEYOND_CODES);
        trim_case("beyond_span_port_a_low", 0.0, 1'b0);

        reset_case();
        sequence_case();

        $display("");
        if (cases != CASES) $fatal(1, "logic_tb: %0d cases judged, %0d planned", cases, CASES);
        if (failures == 0) misses = " none";
        $display("misses:%s", misses);
        $display("result bench_cases %0d", cases);
        $display("result bench_failures %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #5_000_000;
        $fatal(1, "logic_tb: time limit reached after %0d of %0d cases", cases, CASES);
    end

endmodule
