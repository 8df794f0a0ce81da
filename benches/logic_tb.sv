// Logic bench: the controller around the channel model

`timescale 1ns / 1ps

module logic_tb;

    localparam int CASES              = 29;
    localparam int MID_CODE           = 32;
    localparam int TOP_CODE           = 63;
    localparam int CALIBRATION_CYCLES = 20;
    localparam int COMPARISONS        = 16;
    localparam int LAST_BIT_FIRST     = 10;
    localparam int RESET_CLOCKS       = 10;
    localparam int START_UP_CLOCKS    = 1500;
    localparam int READ_CLOCKS        = 60;

    // Timing tables of the datasheet, in clocks
    localparam int INIT_CLOCKS      = 50;
    localparam int CAL_CLOCKS       = 36;
    localparam int CAL_AZ_FALL      = 10;
    localparam int CAL_CRST_FALL    = 11;
    localparam int CAL_SAMPLE_PRE   = 12;
    localparam int CAL_VPSEL_RISE   = 13;
    localparam int CAL_CMPCLK_RISE  = 33;
    localparam int CAL_CMPCLK_FALL  = 35;
    localparam int CAL_VPSEL_FALL   = 35;
    localparam int READ_CLOCKS_EACH = 50;
    localparam int READ_RST_FALL    = 5;
    localparam int READ_AZ_FALL     = 20;
    localparam int READ_SAMPLE_PRE  = 22;
    localparam int READ_TX_RISE     = 23;
    localparam int READ_TX_FALL     = 27;
    localparam int READ_SAMPLE_POST = 47;

    // Trim limits: the noise line of the trim budget at 3 sigma and the trim_mismatch row
    localparam real NOISE_PCT          = 0.15;
    localparam real MISMATCH_LIMIT_PCT = 0.5;

    // A match this many codes from mid code lies eight codes past either end of the bank
    localparam real BEYOND_CODES = 40.0;

    // Read steps must match gain times charge to this fraction
    localparam real READ_TOLERANCE = 1e-4;

    // Outputs in reset, in the order of ctrl_cosim
    localparam logic [17:0] RESET_OUTPUTS = {1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 6'd32, 1'b0,
                                             1'b0, 1'b1, 1'b0};

    // Clock
    // The edges sit 5 ns off the model's 10 ns steps, so the model never
    // samples a gate in the same time step as the register that drives it.
    logic clk = 1'b0;
    initial begin
        #5;
        forever #50 clk = ~clk;
    end

    // Controller and channel model
    // The comparator's answers can be forced on the last bit, to test the majority.
    logic rst_n = 1'b0;
    logic cmp, model_cmp;
    logic pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, trimh, sample, cal, clip;
    logic [5:0] trima;
    logic [17:0] outputs;
    real out_a, out_b;
    real charge_a = 0.0, charge_b = 0.0;
    bit forcing = 1'b0;
    bit [2:0] forced_straight, forced_swapped;
    int comparison_in_search = -1;

    assign outputs = {pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, trima, trimh, sample, cal, clip};

    ctrl controller (.*);

    channel_model dut (
        .pix_rst, .tx, .sel, .az, .crst, .vpsel, .swap, .cmpclk, .trima, .trimh,
        .charge_a, .charge_b, .vpix_ripple (0.0),
        .out_a, .out_b, .cmp (model_cmp)
    );

    // A straight vote of 1 keeps a bit when the comparator says 0, a swapped one when it says 1
    logic forced_cmp = 1'b0;
    assign cmp = forcing && comparison_in_search >= LAST_BIT_FIRST && comparison_in_search < COMPARISONS
                 ? forced_cmp : model_cmp;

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

    // Expected gates at one clock after reset, from the timing tables
    // Clock 1 is the first rising edge after rst_n rises. A gate that the
    // tables leave to the search (SWAP, TRIMA, the half step, CLIP) is held
    // to the value it took at the start of its cycle.
    int clock_count;
    logic [5:0] cycle_trima;
    logic cycle_swap, cycle_trimh;
    int timing_faults;

    task automatic timing_fault(input string gate, input int expected, input int seen, input string where);
        timing_faults++;
        if (timing_faults <= 10)
            $display("  timing fault at %0.1f us, %s: %s is %0d, the table gives %0d",
                     $realtime / 1000.0, where, gate, seen, expected);
    endtask

    task automatic expect_gate(input string gate, input logic seen, input bit expected, input string where);
        if (seen !== expected) timing_fault(gate, expected, seen, where);
    endtask

    task automatic check_timing(input int clock);
        int cycle, tick, search_cycle;
        bit stepped, searching, measuring, final_cycles;
        string where;
        if (clock <= INIT_CLOCKS) begin
            where = $sformatf("start-up wait, clock %0d", clock);
            if (outputs !== RESET_OUTPUTS) timing_fault("outputs", RESET_OUTPUTS, outputs, where);
        end else if (clock <= INIT_CLOCKS + CALIBRATION_CYCLES * CAL_CLOCKS) begin
            cycle = (clock - INIT_CLOCKS - 1) / CAL_CLOCKS;
            tick = (clock - INIT_CLOCKS - 1) % CAL_CLOCKS;
            searching = cycle >= 2 && cycle < 2 + COMPARISONS;
            measuring = !searching;
            final_cycles = cycle >= 2 + COMPARISONS;
            stepped = searching || cycle % 2 == 0;
            search_cycle = cycle - 2;
            where = $sformatf("calibration cycle %0d, clock %0d", cycle, tick);
            expect_gate("RST", pix_rst, 1'b1, where);
            expect_gate("TX", tx, 1'b0, where);
            expect_gate("SEL", sel, 1'b1, where);
            expect_gate("CAL", cal, 1'b1, where);
            expect_gate("AZ", az, tick < CAL_AZ_FALL, where);
            expect_gate("CRST", crst, tick < CAL_CRST_FALL, where);
            expect_gate("VPSEL", vpsel, stepped && tick >= CAL_VPSEL_RISE && tick < CAL_VPSEL_FALL, where);
            expect_gate("CMPCLK", cmpclk, searching && tick >= CAL_CMPCLK_RISE && tick < CAL_CMPCLK_FALL, where);
            expect_gate("SAMPLE", sample, measuring && (tick == CAL_SAMPLE_PRE || tick == CAL_CMPCLK_RISE), where);
            expect_gate("SWAP", swap, searching && search_cycle % 2 == 1, where);
            if (!final_cycles) expect_gate("TRIMH", trimh, 1'b0, where);
            if (cycle < 2 && trima !== 6'(MID_CODE)) timing_fault("TRIMA", MID_CODE, trima, where);
            if (tick == 0) {cycle_trima, cycle_swap, cycle_trimh} = {trima, swap, trimh};
            if ({trima, swap, trimh} !== {cycle_trima, cycle_swap, cycle_trimh})
                timing_fault("TRIMA, SWAP and TRIMH", {cycle_trima, cycle_swap, cycle_trimh}, {trima, swap, trimh}, where);
        end else begin
            cycle = (clock - INIT_CLOCKS - CALIBRATION_CYCLES * CAL_CLOCKS - 1) / READ_CLOCKS_EACH;
            tick = (clock - INIT_CLOCKS - CALIBRATION_CYCLES * CAL_CLOCKS - 1) % READ_CLOCKS_EACH;
            where = $sformatf("read %0d, clock %0d", cycle, tick);
            expect_gate("RST", pix_rst, tick < READ_RST_FALL, where);
            expect_gate("AZ", az, tick < READ_AZ_FALL, where);
            expect_gate("TX", tx, tick >= READ_TX_RISE && tick < READ_TX_FALL, where);
            expect_gate("SAMPLE", sample, tick == READ_SAMPLE_PRE || tick == READ_SAMPLE_POST, where);
            expect_gate("SEL", sel, 1'b1, where);
            expect_gate("CRST", crst, 1'b1, where);
            expect_gate("VPSEL", vpsel, 1'b0, where);
            expect_gate("SWAP", swap, 1'b0, where);
            expect_gate("CMPCLK", cmpclk, 1'b0, where);
            expect_gate("CAL", cal, 1'b0, where);
            if ({trima, trimh} !== {cycle_trima, cycle_trimh})
                timing_fault("TRIMA and TRIMH", {cycle_trima, cycle_trimh}, {trima, trimh}, where);
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n) clock_count = 0;
        else clock_count++;
    end

    // Sequence monitor, sampled mid-cycle
    int az_falls, crst_falls, comparisons, transfers;
    logic last_az, last_crst, last_tx, last_cmpclk;

    always @(negedge clk) begin
        if (rst_n && clock_count > 0) begin
            if ($isunknown(outputs)) begin
                timing_faults++;
                $display("  unknown output %b at clock %0d", outputs, clock_count);
            end
            check_timing(clock_count);
            if (cal && last_az && !az) az_falls++;
            if (last_crst && !crst) crst_falls++;
            if (cmpclk && !last_cmpclk) comparisons++;
            if (tx && !last_tx) transfers++;
        end
        {last_az, last_crst, last_tx, last_cmpclk} = {az, crst, tx, cmpclk};
    end

    // Take the comparison under way from the clock count, for the forced answers
    // Icarus can put zero-width pulses on a registered output, so an edge of
    // CMPCLK itself is never counted.
    always @(negedge clk) begin
        int vote;
        comparison_in_search = rst_n && clock_count > INIT_CLOCKS ? (clock_count - INIT_CLOCKS - 1) / CAL_CLOCKS - 2 : -1;
        vote = (comparison_in_search - LAST_BIT_FIRST) / 2;
        if (comparison_in_search >= LAST_BIT_FIRST && comparison_in_search < COMPARISONS)
            forced_cmp = comparison_in_search % 2 ? forced_swapped[2 - vote] : !forced_straight[2 - vote];
    end

    // Read steps between the SAMPLE strobes
    real pre_a, pre_b;
    int reads_judged, read_misses;
    bit judging_reads = 1'b0;

    always @(negedge clk) begin
        real expected_a, expected_b, step_a, step_b;
        if (rst_n && judging_reads && sample && !cal) begin
            if ((clock_count - INIT_CLOCKS - CALIBRATION_CYCLES * CAL_CLOCKS - 1) % READ_CLOCKS_EACH == READ_SAMPLE_PRE) begin
                pre_a = out_a;
                pre_b = out_b;
            end else begin
                step_a = out_a - pre_a;
                step_b = out_b - pre_b;
                expected_a = port_gain_a(trima, trimh) * fd_swing(charge_a, dut.c_fd_a, dut.fd_bow_a);
                expected_b = dut.gain_b * fd_swing(charge_b, dut.c_fd_b, dut.fd_bow_b);
                reads_judged++;
                $display("  read at %0.1f us: steps %.2f and %.2f mV, expected %.2f and %.2f mV, difference %.2f mV",
                         $realtime / 1000.0, step_a * 1e3, step_b * 1e3, expected_a * 1e3, expected_b * 1e3,
                         (step_a - step_b) * 1e3);
                if (!near(step_a, expected_a) || !near(step_b, expected_b) || !near(step_a - step_b, expected_a - expected_b))
                    read_misses++;
            end
        end
    end

    // FD swing of a charge, with the bow of the FD capacitance over the swing
    // The transfer's excess decays with tau_fd, about 0.1 us, so it is gone by the second sample.
    function automatic real fd_swing(input real charge, input real c_fd, input real bow);
        fd_swing = charge / c_fd * (1.0 + bow * charge / c_fd);
    endfunction

    function automatic bit near(input real seen, input real expected);
        real full_scale;
        full_scale = dut.gain_b * 0.8;
        near = seen - expected <= READ_TOLERANCE * full_scale && expected - seen <= READ_TOLERANCE * full_scale;
    endfunction

    // Port A's gain at a code and half step, from the parameters
    function automatic real port_gain_a(input int code, input bit half);
        port_gain_a = dut.gain_a * (1.0 + dut.trim_step_a * (code - MID_CODE) + dut.half_step_a * half);
    endfunction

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
        charge_a       = 0.0;
        charge_b       = 0.0;
        forcing        = 1'b0;
    endtask

    // Set port A's gain against port B's, in percent
    task automatic set_mismatch(input real percent);
        dut.gain_a = dut.gain_b * (1.0 + percent / 100.0);
    endtask

    // Place the match a number of codes from mid code
    task automatic set_match(input real codes);
        dut.gain_a = dut.gain_b / (1.0 + dut.trim_step_a * codes);
    endtask

    // Set the comparator offset in codes at the comparator's input
    task automatic set_offset_codes(input real codes);
        dut.cmp_offset = codes * dut.cmp_coupling * dut.gain_a * dut.vpix_reset_a * dut.vpix_step * dut.trim_step_a;
    endtask

    // Release reset away from the clock edge
    task automatic release_reset;
        repeat (RESET_CLOCKS) @(posedge clk);
        #30 rst_n = 1'b1;
    endtask

    // Wait for the end of calibration
    task automatic wait_for_calibration(output bit ended);
        int clocks;
        clocks = 0;
        @(negedge clk);
        while (cal && clocks < START_UP_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        ended = !cal;
    endtask

    // Wait for the end of calibration and a number of reads
    task automatic run_start_up(input int reads, output bit ended);
        int clocks, first;
        wait_for_calibration(ended);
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

    // Majority of three votes
    function automatic bit majority(input bit [2:0] votes);
        majority = votes[2] + votes[1] + votes[0] >= 2;
    endfunction

    // Judge a start-up search against the parameters it ran with
    // The straight register keeps a bit on a tie, so it ends at the floor of
    // its crossing, and the swapped one at the last code below its own. The
    // loaded code, the bank plus the half step, lies within half a step of
    // the match, widened by the half step's own error against half a code.
    task automatic judge_search(input real noise_pct, input bit ended, input int faults_before,
                                input int comparisons_before, input int az_falls_before, input string found,
                                output string reasons);
        real step_trim, half_codes, slope, match_code, offset_codes, straight_cross, swapped_cross, target;
        real loaded, tolerance, error, before_pct, after_pct;
        int straight_expected, swapped_expected, final_code, straight_code, swapped_code;
        int faults, searched, cycles;
        bit within_span, exact, final_half;
        string noise, span, reference, limit_note;

        // Find each register's crossing from the model's parameters
        step_trim = dut.trim_step_a;
        half_codes = dut.half_step_a / step_trim;
        slope = dut.cmp_coupling * dut.gain_a * dut.vpix_reset_a * dut.vpix_step * step_trim;
        match_code = MID_CODE + (dut.gain_b * dut.vpix_reset_b / (dut.gain_a * dut.vpix_reset_a) - 1.0) / step_trim;
        offset_codes = dut.cmp_offset / slope;
        straight_cross = match_code - offset_codes;
        swapped_cross = match_code + offset_codes;
        straight_expected = clamp_code($floor(straight_cross));
        swapped_expected = clamp_code($ceil(swapped_cross) - 1.0);
        if (forcing) begin
            straight_expected = {straight_expected[5:1], majority(forced_straight)};
            swapped_expected = {swapped_expected[5:1], majority(forced_swapped)};
        end
        within_span = straight_expected > 0 && straight_expected < TOP_CODE
              && swapped_expected > 0 && swapped_expected < TOP_CODE;
        target = within_span ? match_code : (clamp_crossing(straight_cross) + clamp_crossing(swapped_cross)) / 2.0;
        tolerance = 0.5 + (half_codes > 0.5 ? half_codes - 0.5 : 0.5 - half_codes) + noise_pct / (100.0 * step_trim);
        exact = noise_pct == 0.0;

        // Take the figures at the final code
        final_code = trima;
        final_half = trimh;
        straight_code = controller.straight_code;
        swapped_code = controller.swapped_code;
        loaded = final_code + half_codes * final_half;
        error = loaded - target;
        before_pct = (dut.gain_a / dut.gain_b - 1.0) * 100.0;
        after_pct = (port_gain_a(final_code, final_half) / dut.gain_b - 1.0) * 100.0;
        faults = timing_faults - faults_before;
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
        $display("  mismatch before trim %+.3f%%, match at code %.2f, comparator offset %+.2f mV (%+.2f codes), noise %s",
                 before_pct, match_code, dut.cmp_offset * 1e3, offset_codes, noise);
        $display("  port offsets %+.1f mV and %+.1f mV, %s the span",
                 dut.offset_a * 1e3, dut.offset_b * 1e3, span);
        if (exact) $display("  straight register %0d (expected %0d), swapped register %0d (expected %0d)",
                            straight_code, straight_expected, swapped_code, swapped_expected);
        else $display("  straight register %0d, swapped register %0d (noise-free %0d and %0d, not judged with noise)",
                      straight_code, swapped_code, straight_expected, swapped_expected);
        $display("  loaded code %0d and half step %0d (%.2f), %+.2f codes from %s at %.2f (limit %.2f)",
                 final_code, final_half, loaded, error, reference, target, tolerance);
        $display("  mismatch after trim %+.3f%% (limit %.1f%%%s), CLIP %b (expected %b)",
                 after_pct, MISMATCH_LIMIT_PCT, limit_note, clip, !within_span);
        $display("  %0d comparisons, %0d calibration cycles, %0d timing faults", searched, cycles, faults);

        // Collect the reasons for a miss
        reasons = found;
        if (!ended) reasons = {reasons, ", start-up or reads did not end"};
        if (searched != COMPARISONS) reasons = {reasons, $sformatf(", %0d comparisons", searched)};
        if (cycles != CALIBRATION_CYCLES) reasons = {reasons, $sformatf(", %0d calibration cycles", cycles)};
        if (faults != 0) reasons = {reasons, ", timing faults"};
        if (exact && (straight_code != straight_expected || swapped_code != swapped_expected))
            reasons = {reasons, ", a register ended off its expected code"};
        if (!(error <= tolerance + 1e-6 && error >= -tolerance - 1e-6)) reasons = {reasons, ", loaded code off the match"};
        if (within_span && !(after_pct <= MISMATCH_LIMIT_PCT && after_pct >= -MISMATCH_LIMIT_PCT))
            reasons = {reasons, ", mismatch after trim over the limit"};
        if (within_span && clip !== 1'b0) reasons = {reasons, ", CLIP raised inside the span"};
        if (!within_span && clip !== 1'b1) reasons = {reasons, ", CLIP low beyond the span"};
    endtask

    // Run one start-up search and judge it
    task automatic search(input real noise_pct, output string reasons);
        int faults_before, comparisons_before, az_falls_before;
        bit ended;
        release_reset();
        faults_before = timing_faults;
        comparisons_before = comparisons;
        az_falls_before = az_falls;
        run_start_up(2, ended);
        judge_search(noise_pct, ended, faults_before, comparisons_before, az_falls_before, "", reasons);
    endtask

    task automatic trim_case(input string name, input real noise_pct);
        string reasons;
        search(noise_pct, reasons);
        verdict(name, reasons);
    endtask

    // Searches over matches between codes and comparator offsets in codes
    // Each search is judged as a case of its own would be, and the case misses if any does.
    task automatic fractional_case(input string name, input real offset_codes);
        real match;
        string reasons, found;
        begin_case(name);
        reasons = "";
        for (int index = 0; index < 3; index++) begin
            match = index == 0 ? -4.85 : index == 1 ? 0.5 : 5.15;
            if (index > 0) begin_case($sformatf("%s, next match", name));
            set_match(match);
            set_offset_codes(offset_codes);
            $display("  match %+.2f codes from mid code, comparator offset %+.2f codes", match, offset_codes);
            search(0.0, found);
            if (found != "") reasons = {reasons, $sformatf(", match %+.2f%s", match, found)};
        end
        verdict(name, reasons);
    endtask

    // Force the comparator's three answers on the last bit of each register
    task automatic forced_case(input string name, input bit [2:0] straight, input bit [2:0] swapped);
        begin_case(name);
        set_mismatch(0.3);
        forced_straight = straight;
        forced_swapped = swapped;
        forcing = 1'b1;
        $display("  last-bit votes forced: straight %b, swapped %b", straight, swapped);
        trim_case(name, 0.0);
        forcing = 1'b0;
    endtask

    // Read known charge pairs after a start-up and judge each step
    // Each pair waits before its read begins, so the model transfers it at that read's TX.
    task automatic read_case;
        real fraction_a [4];
        real fraction_b [4];
        int faults_before, judged_before, misses_before, index, clocks;
        bit ended;
        string reasons;
        fraction_a[0] = 0.75; fraction_b[0] = 0.25;
        fraction_a[1] = 0.25; fraction_b[1] = 0.75;
        fraction_a[2] = 1.0;  fraction_b[2] = 0.0;
        fraction_a[3] = 0.0;  fraction_b[3] = 0.0;
        begin_case("read_known_pairs");
        set_mismatch(0.7);
        faults_before = timing_faults;
        judged_before = reads_judged;
        misses_before = read_misses;
        release_reset();
        wait_for_calibration(ended);
        judging_reads = 1'b1;
        for (index = 0; index < 4 && ended; index++) begin
            charge_a = fraction_a[index] * 0.8 * dut.c_fd_a;
            charge_b = fraction_b[index] * 0.8 * dut.c_fd_b;
            clocks = 0;
            while (reads_judged - judged_before <= index && clocks < READ_CLOCKS) begin
                @(negedge clk);
                clocks++;
            end
            @(negedge clk);
        end
        judging_reads = 1'b0;
        $display("  %0d reads judged, %0d off gain times charge by more than %.0e of full scale, %0d timing faults",
                 reads_judged - judged_before, read_misses - misses_before, READ_TOLERANCE, timing_faults - faults_before);
        reasons = "";
        if (!ended) reasons = {reasons, ", start-up did not end"};
        if (reads_judged - judged_before != 4) reasons = {reasons, ", fewer than four reads judged"};
        if (read_misses != misses_before) reasons = {reasons, ", a read step is off gain times charge"};
        if (timing_faults != faults_before) reasons = {reasons, ", timing faults"};
        verdict("read_known_pairs", reasons);
    endtask

    // Reset in the middle of a search, then a clean search
    task automatic reset_case;
        int faults_before, comparisons_before, az_falls_before, clocks, wrong;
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

        faults_before = timing_faults;
        comparisons_before = comparisons;
        az_falls_before = az_falls;
        @(posedge clk) #30 rst_n = 1'b1;
        run_start_up(2, ended);
        judge_search(0.0, ended, faults_before, comparisons_before, az_falls_before, found, found);
        verdict("reset_mid_search", found);
    endtask

    // Order of the sequence over a start-up and six reads
    task automatic sequence_case;
        int faults_before, comparisons_before, az_falls_before, crst_falls_before, transfers_before;
        bit ended;
        string reasons;
        begin_case("sequence_order");
        release_reset();
        faults_before = timing_faults;
        comparisons_before = comparisons;
        az_falls_before = az_falls;
        crst_falls_before = crst_falls;
        transfers_before = transfers;
        run_start_up(6, ended);
        $display("  %0d calibration AZ falls, %0d CRST falls, %0d comparisons, %0d reads, %0d timing faults",
                 az_falls - az_falls_before, crst_falls - crst_falls_before, comparisons - comparisons_before,
                 transfers - transfers_before, timing_faults - faults_before);
        reasons = "";
        if (!ended) reasons = {reasons, ", start-up or reads did not end"};
        if (timing_faults != faults_before) reasons = {reasons, ", timing faults"};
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
        $display("parameters: gain_a %.5f, gain_b %.5f, trim step %.4f%%, half step %.4f%%, comparator coupling %.3f, VPIXEL step %.3f V",
                 loaded_gain_a, loaded_gain_b, dut.trim_step_a * 100.0, dut.half_step_a * 100.0, dut.cmp_coupling,
                 dut.vpix_step);

        begin_case("typical");
        trim_case("typical", 0.0);

        begin_case("gain_plus_2pct");
        set_mismatch(2.0);
        trim_case("gain_plus_2pct", 0.0);

        begin_case("gain_minus_2pct");
        set_mismatch(-2.0);
        trim_case("gain_minus_2pct", 0.0);

        // Comparator offsets of 15 mV with 2% either way
        begin_case("offset_plus_15mv_gain_plus_2pct");
        set_mismatch(2.0);
        dut.cmp_offset = 15e-3;
        trim_case("offset_plus_15mv_gain_plus_2pct", 0.0);

        begin_case("offset_plus_15mv_gain_minus_2pct");
        set_mismatch(-2.0);
        dut.cmp_offset = 15e-3;
        trim_case("offset_plus_15mv_gain_minus_2pct", 0.0);

        begin_case("offset_minus_15mv_gain_plus_2pct");
        set_mismatch(2.0);
        dut.cmp_offset = -15e-3;
        trim_case("offset_minus_15mv_gain_plus_2pct", 0.0);

        begin_case("offset_minus_15mv_gain_minus_2pct");
        set_mismatch(-2.0);
        dut.cmp_offset = -15e-3;
        trim_case("offset_minus_15mv_gain_minus_2pct", 0.0);

        begin_case("offset_plus_15mv");
        dut.cmp_offset = 15e-3;
        trim_case("offset_plus_15mv", 0.0);

        begin_case("offset_minus_15mv");
        dut.cmp_offset = -15e-3;
        trim_case("offset_minus_15mv", 0.0);

        // Three times the comparator's 2.5 mV rms offset, near the span's edge
        begin_case("offset_plus_7p5mv_gain_minus_1p5pct");
        set_mismatch(-1.5);
        dut.cmp_offset = 7.5e-3;
        trim_case("offset_plus_7p5mv_gain_minus_1p5pct", 0.0);

        begin_case("offset_minus_7p5mv_gain_plus_1p5pct");
        set_mismatch(1.5);
        dut.cmp_offset = -7.5e-3;
        trim_case("offset_minus_7p5mv_gain_plus_1p5pct", 0.0);

        // Port offsets never reach the comparison, so the registers end where the parameters put them
        begin_case("gain_plus_1pct");
        set_mismatch(1.0);
        trim_case("gain_plus_1pct", 0.0);

        begin_case("port_offsets_plus_5mv_minus_5mv");
        set_mismatch(1.0);
        dut.offset_a = 5e-3;
        dut.offset_b = -5e-3;
        trim_case("port_offsets_plus_5mv_minus_5mv", 0.0);

        begin_case("port_offsets_minus_5mv_plus_5mv");
        set_mismatch(1.0);
        dut.offset_a = -5e-3;
        dut.offset_b = 5e-3;
        trim_case("port_offsets_minus_5mv_plus_5mv", 0.0);

        // Matches between codes, with comparator offsets of a fraction of a code to a few codes
        fractional_case("fractional_offset_0", 0.0);
        fractional_case("fractional_offset_plus_1p37", 1.37);
        fractional_case("fractional_offset_minus_1p37", -1.37);
        fractional_case("fractional_offset_plus_2p71", 2.71);
        fractional_case("fractional_offset_minus_2p71", -2.71);

        // The last bit's majority, with answers that single out the first, middle and last vote
        forced_case("forced_votes_101_010", 3'b101, 3'b010);
        forced_case("forced_votes_011_100", 3'b011, 3'b100);
        forced_case("forced_votes_110_001", 3'b110, 3'b001);

        // Noise on, with the noise line of the trim budget added to the tolerance
        begin_case("noise_gain_plus_1pct");
        set_mismatch(1.0);
        dut.noise_on = 1.0;
        trim_case("noise_gain_plus_1pct", NOISE_PCT);

        begin_case("noise_gain_minus_1pct");
        set_mismatch(-1.0);
        dut.noise_on = 1.0;
        trim_case("noise_gain_minus_1pct", NOISE_PCT);

        // Beyond the bank's span at each end
        begin_case("beyond_span_port_a_high");
        set_match(-BEYOND_CODES);
        trim_case("beyond_span_port_a_high", 0.0);

        begin_case("beyond_span_port_a_low");
        set_match(BEYOND_CODES);
        trim_case("beyond_span_port_a_low", 0.0);

        read_case();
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
        #20_000_000;
        $fatal(1, "logic_tb: time limit reached after %0d of %0d cases", cases, CASES);
    end

endmodule
