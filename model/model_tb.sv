// Channel model under its controller

`timescale 1ns / 1ps

module model_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real TWO_PI = 6.283185307179586;
    localparam int MOST_CHARGES = 4096;

    logic clk, rst_n;
    logic pix_rst, tx, sel, az, crst, vpsel, swap, cmpclk, sample, cal, clip, cmp;
    logic [5:0] trima, code;
    logic trimh, half;
    real charge_a, charge_b, vpix_ripple;
    real out_a, out_b;

    ctrl controller (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .pix_rst(pix_rst), .tx(tx), .sel(sel), .az(az), .crst(crst), .vpsel(vpsel),
        .swap(swap), .cmpclk(cmpclk), .trima(trima), .trimh(trimh), .sample(sample), .cal(cal), .clip(clip)
    );

    channel_model model (
        .pix_rst(pix_rst), .tx(tx), .sel(sel), .az(az), .crst(crst), .vpsel(vpsel),
        .swap(swap), .cmpclk(cmpclk), .trima(code), .trimh(half),
        .charge_a(charge_a), .charge_b(charge_b), .vpix_ripple(vpix_ripple),
        .out_a(out_a), .out_b(out_b), .cmp(cmp)
    );

    string record_path, charges_path;
    integer reads, record, charge_rows;
    integer read_index, cal_index, early_index, forced_code, forced_half;
    real early_ns;
    real ripple_amplitude, ripple_hz;
    real charges_a [0:MOST_CHARGES-1];
    real charges_b [0:MOST_CHARGES-1];
    bit quiet_after_trim;

    // Read the charge pairs, one read a line, taken in turn
    task automatic load_charges(input string path);
        integer file, count;
        string line;
        real first, second;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
        charge_rows = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0 || line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%g %g", first, second) != 2)
                $fatal(1, "model_tb: %s: unreadable line: %s", path, line);
            if (charge_rows == MOST_CHARGES) $fatal(1, "model_tb: %s holds more than %0d reads", path, MOST_CHARGES);
            charges_a[charge_rows] = first;
            charges_b[charge_rows] = second;
            charge_rows++;
        end
        $fclose(file);
        if (charge_rows == 0) $fatal(1, "model_tb: %s holds no read", path);
    endtask

    // Set the charge of the next read
    task automatic set_charges;
        if (charge_rows == 0) begin
            charge_a = 0.0;
            charge_b = 0.0;
        end else begin
            charge_a = charges_a[read_index % charge_rows];
            charge_b = charges_b[read_index % charge_rows];
        end
    endtask

    initial begin
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: give the record as +record=FILE");
        if (!$value$plusargs("reads=%d", reads)) reads = 10;
        if (!$value$plusargs("ripple_amplitude=%g", ripple_amplitude)) ripple_amplitude = 0.0;
        if (!$value$plusargs("ripple_hz=%g", ripple_hz)) ripple_hz = 1.0e3;
        quiet_after_trim = $test$plusargs("quiet_after_trim");
        if (!$value$plusargs("code=%d", forced_code)) forced_code = -1;
        if (forced_code > 63) $fatal(1, "model_tb: code %0d is not a bank code", forced_code);
        if (!$value$plusargs("half=%d", forced_half)) forced_half = 0;
        if (forced_half > 1 || forced_half < 0) $fatal(1, "model_tb: half step %0d is not 0 or 1", forced_half);
        if (!$value$plusargs("early_ns=%g", early_ns)) early_ns = 0.0;
        if (early_ns > 0 && early_ns < CLOCK_NS / 2) $fatal(1, "model_tb: early_ns %g is under half a clock", early_ns);
        charge_rows = 0;
        if ($value$plusargs("charges=%s", charges_path)) load_charges(charges_path);
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "model_tb: cannot write %s", record_path);
        $fdisplay(record, "# kind index time_us code half clip pre_a pre_b post_a post_b");
        read_index = 0;
        cal_index = 0;
        early_index = 0;
        set_charges();

        // Stop a run that no longer reads
        #(200.0e3 + 10.0e3 * reads);
        $fatal(1, "model_tb: %0d of %0d reads after %.0f us", read_index, reads, $realtime / 1.0e3);
    end

    // Clock and reset
    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
    end

    // Bank code and half step of port A, the controller's or forced ones
    assign code = forced_code >= 0 ? forced_code[5:0] : trima;
    assign half = forced_code >= 0 ? forced_half[0] : trimh;

    // Ripple on VPIXEL
    initial begin
        vpix_ripple = 0.0;
        forever begin
            #10;
            vpix_ripple = ripple_amplitude * $sin(TWO_PI * ripple_hz * $realtime * 1.0e-9);
        end
    end

    // Record each pair of samples
    // Outputs are taken at mid clock, where every control has settled, so the
    // zero-width pulses that Icarus leaves on the controller's outputs at a
    // clock edge never count as samples.
    real pre_a, pre_b, time_pre;
    bit pending, was_cal;

    initial begin
        pending = 1'b0;
        was_cal = 1'b1;
    end

    // Sample both outputs a set time after each read's transfer
    // TX is taken at mid clock, as every sample is, so a zero-width pulse at a
    // clock edge never counts as a fall. The fall itself came at the clock edge
    // half a period before. The model takes a gate in the step after the
    // controller moves it, and its input follows one step later, so the sample
    // comes 15 ns late to take the model's output at the middle of the step
    // that lies early_ns after the model's own fall.
    real early_pre_a, early_pre_b;
    bit last_tx;
    event tx_fell;

    initial last_tx = 1'b0;

    always @(tx_fell) begin
        early_pre_a = pre_a;
        early_pre_b = pre_b;
        #(early_ns + 15.0 - CLOCK_NS / 2);
        $fdisplay(record, "early %0d %.4f %0d %0d %0d %.9e %.9e %.9e %.9e",
                  early_index, time_pre / 1.0e3, code, half, clip, early_pre_a, early_pre_b, out_a, out_b);
        early_index++;
    end

    always @(negedge clk) begin
        if (rst_n && !cal && early_ns > 0 && last_tx && !tx) -> tx_fell;
        last_tx = tx;
        if (rst_n) begin
            if (was_cal && !cal) begin
                if (pending) $fatal(1, "model_tb: calibration ended between two samples");
                if (quiet_after_trim) model.noise_on = 0.0;
                $display("model_tb: trim code %0d, half step %0d, clip %0d at %.1f us", trima, trimh, clip,
                         $realtime / 1.0e3);
            end
            was_cal = cal;

            if (sample && !pending) begin
                pre_a = out_a;
                pre_b = out_b;
                time_pre = $realtime;
                pending = 1'b1;
            end else if (sample) begin
                pending = 1'b0;
                if (cal) begin
                    $fdisplay(record, "cal %0d %.4f %0d %0d %0d %.9e %.9e %.9e %.9e",
                              cal_index, time_pre / 1.0e3, code, half, clip, pre_a, pre_b, out_a, out_b);
                    cal_index++;
                end else begin
                    $fdisplay(record, "read %0d %.4f %0d %0d %0d %.9e %.9e %.9e %.9e",
                              read_index, time_pre / 1.0e3, code, half, clip, pre_a, pre_b, out_a, out_b);
                    read_index++;
                    set_charges();
                    if (read_index % 1000 == 0) $display("model_tb: %0d reads", read_index);
                    if (read_index == reads) begin
                        $fdisplay(record, "end %0d %0d %0d", cal_index, read_index, early_index);
                        $fclose(record);
                        $finish;
                    end
                end
            end
        end
    end

endmodule
