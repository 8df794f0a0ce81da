// Reset test of the controller

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int RESET_CLOCKS    = 20;
    localparam int START_UP_CLOCKS = 1500;
    localparam int READ_CLOCKS     = 150;

    // Clock, with edges at 5 ns past each 50 ns
    logic clk = 1'b0;
    initial begin
        #5;
        forever #50 clk = ~clk;
    end

    logic rst_n;
    logic cmp, decision = 1'b0;
    logic pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, trimh, sample, cal, clip;
    logic [5:0] trima;
    logic [17:0] outputs;
    string names [18] = '{"pix_rst", "tx", "sel", "az", "crst", "vpsel", "swap", "cmpclk",
                          "trima[5]", "trima[4]", "trima[3]", "trima[2]", "trima[1]", "trima[0]",
                          "trimh", "sample", "cal", "clip"};

    assign outputs = {pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, trima, trimh, sample, cal, clip};

    // Controller state behind the outputs
    logic [37:0] state;
    assign state = {controller.phase, controller.tick, controller.comparison, controller.with_step,
                    controller.straight_code, controller.swapped_code, controller.straight_votes,
                    controller.swapped_votes, controller.clip};

    ctrl controller (.*);

    // Comparator, unknown except while CMPCLK is high
    // The decisions come from a fixed LFSR, so the search takes both branches.
    logic [7:0] lfsr = 8'hA5;
    always @(posedge cmpclk) begin
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        decision = lfsr[0];
    end
    assign cmp = cmpclk === 1'b1 ? decision : 1'bx;

    // Output and state checks every 10 ns, away from the clock edges
    int checks_in_reset, checks_after, unknown_samples, unknown_bits, unknown_state_bits;
    bit checking, in_reset;
    string phase = "in";
    logic [17:0] seen_unknown = '0;
    logic [37:0] seen_unknown_state = '0;

    always #10 begin
        if (checking) begin
            if (in_reset) checks_in_reset++;
            else checks_after++;
            for (int bit_index = 0; bit_index < 18; bit_index++) begin
                if (outputs[17 - bit_index] === 1'bx || outputs[17 - bit_index] === 1'bz) begin
                    unknown_samples++;
                    if (!seen_unknown[17 - bit_index])
                        $display("  %s is %b at %0.2f us, %s reset", names[bit_index], outputs[17 - bit_index],
                                 $realtime / 1000.0, phase);
                    seen_unknown[17 - bit_index] = 1'b1;
                end
            end
            if ($isunknown(state) && seen_unknown_state == '0)
                $display("  controller state %b (phase, tick, comparison, step, registers, votes, clip) unknown at %0.2f us, %s reset",
                         state, $realtime / 1000.0, phase);
            for (int bit_index = 0; bit_index < 38; bit_index++)
                if (state[bit_index] === 1'bx || state[bit_index] === 1'bz) seen_unknown_state[bit_index] = 1'b1;
        end
    end


    // Hold reset with the comparator unknown, then run a start-up and reads
    int clocks, reads;
    bit calibrated;
    initial begin
        $display("holding rst_n low for %0d clocks with cmp unknown", RESET_CLOCKS);

        // Take rst_n from unknown to low, so the asynchronous reset sees a falling edge
        #2 rst_n = 1'b0;
        #1 {checking, in_reset} = 2'b11;
        repeat (RESET_CLOCKS) @(posedge clk);
        #30 rst_n = 1'b1;
        in_reset = 1'b0;
        phase = "after";

        $display("released at %0.2f us, running the start-up", $realtime / 1000.0);
        clocks = 0;
        while (cal !== 1'b0 && clocks < START_UP_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        calibrated = cal === 1'b0;
        if (calibrated) $display("calibration ended after %0d clocks, final code %0d, CLIP %b", clocks, trima, clip);
        else $display("calibration did not end within %0d clocks", clocks);
        reads = 0;
        repeat (READ_CLOCKS) begin
            @(negedge clk);
            if (sample === 1'b1 && cal === 1'b0) reads++;
        end
        $display("%0d read samples taken after calibration", reads);

        unknown_bits = $countones(seen_unknown);
        unknown_state_bits = $countones(seen_unknown_state);
        $display("%0d checks in reset, %0d after release, %0d unknown output bit samples, %0d state bits ever unknown",
                 checks_in_reset, checks_after, unknown_samples, unknown_state_bits);
        $display("result reset_checks_held %0d", checks_in_reset);
        $display("result reset_checks_released %0d", checks_after);
        $display("result reset_calibration_ended %0d", calibrated);
        $display("result reset_read_samples %0d", reads);
        $display("result reset_unknown_state %0d", unknown_state_bits);
        $display("result reset_unknown_outputs %0d", unknown_bits + unknown_state_bits);
        $finish;
    end

endmodule
