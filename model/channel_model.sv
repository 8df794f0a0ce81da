// Real-number model of the read-out channel

`timescale 1ns / 1ps

module channel_model #(
    parameter real STEP_NS       = 10.0,
    parameter real NOISE_STEP_NS = 100.0,
    parameter int  LORENTZIANS   = 16
) (
    input  logic       pix_rst,
    input  logic       tx,
    input  logic       sel,
    input  logic       az,
    input  logic       crst,
    input  logic       vpsel,
    input  logic       swap,
    input  logic       cmpclk,
    input  logic [5:0] trima,
    input  logic       trimh,
    input  real        charge_a,
    input  real        charge_b,
    input  real        vpix_ripple,
    output real        out_a,
    output real        out_b,
    output logic       cmp
);

    localparam int PORT_B_CODE = 32;

    // Channel parameters, from block runs at one corner
    real vref, vpix_step;
    real c_fd_a, c_fd_b;
    real fd_bow_a, fd_bow_b;
    real tx_kick_a, tx_kick_b, tx_kick_gain_a, tx_kick_gain_b;
    real fd_tail_a, fd_tail_b, fd_tail_gain_a, fd_tail_gain_b;
    real tau_fd_a, tau_fd_b;
    real fd_fall_a, fd_fall_b;
    real gain_a, gain_b;
    real trim_step_a, trim_step_b;
    real half_step_a;
    real offset_a, offset_b;
    real vpix_reset_a, vpix_reset_b;
    real vpix_hold_a, vpix_hold_b;
    real tau_a, tau_b;
    real slew_a, slew_b;
    real release_a, release_b;
    real lorentz_rms_a [0:LORENTZIANS-1];
    real lorentz_rms_b [0:LORENTZIANS-1];
    real lorentz_tau_a [0:LORENTZIANS-1];
    real lorentz_tau_b [0:LORENTZIANS-1];
    real cmp_coupling, cmp_offset, cmp_noise;
    real noise_on;
    real lorentz_count;
    integer seed;

    // Names that every parameter file must give exactly once
    localparam int NAMES = 40;
    string NAME [0:NAMES-1] = '{
        "vref", "vpix_step", "c_fd_a", "c_fd_b", "fd_bow_a", "fd_bow_b", "gain_a", "gain_b",
        "trim_step_a", "trim_step_b", "half_step_a", "offset_a", "offset_b", "vpix_reset_a", "vpix_reset_b",
        "vpix_hold_a", "vpix_hold_b", "tau_a", "tau_b", "slew_a", "slew_b",
        "tx_kick_a", "tx_kick_b", "tx_kick_gain_a", "tx_kick_gain_b", "fd_tail_a", "fd_tail_b",
        "fd_tail_gain_a", "fd_tail_gain_b", "tau_fd_a", "tau_fd_b", "fd_fall_a", "fd_fall_b", "release_a", "release_b",
        "cmp_coupling", "cmp_offset", "cmp_noise", "noise_on", "lorentz_count"};
    int given [0:NAMES-1];
    int given_lorentz [0:3][0:LORENTZIANS-1];

    // Store one named value
    task automatic set_value(input string name, input real value, output bit known);
        known = 1'b1;
        if      (name == "vref")           vref = value;
        else if (name == "vpix_step")      vpix_step = value;
        else if (name == "c_fd_a")         c_fd_a = value;
        else if (name == "c_fd_b")         c_fd_b = value;
        else if (name == "fd_bow_a")       fd_bow_a = value;
        else if (name == "fd_bow_b")       fd_bow_b = value;
        else if (name == "gain_a")         gain_a = value;
        else if (name == "gain_b")         gain_b = value;
        else if (name == "trim_step_a")    trim_step_a = value;
        else if (name == "trim_step_b")    trim_step_b = value;
        else if (name == "half_step_a")    half_step_a = value;
        else if (name == "offset_a")       offset_a = value;
        else if (name == "offset_b")       offset_b = value;
        else if (name == "vpix_reset_a")   vpix_reset_a = value;
        else if (name == "vpix_reset_b")   vpix_reset_b = value;
        else if (name == "vpix_hold_a")    vpix_hold_a = value;
        else if (name == "vpix_hold_b")    vpix_hold_b = value;
        else if (name == "tau_a")          tau_a = value;
        else if (name == "tau_b")          tau_b = value;
        else if (name == "slew_a")         slew_a = value;
        else if (name == "slew_b")         slew_b = value;
        else if (name == "tx_kick_a")      tx_kick_a = value;
        else if (name == "tx_kick_b")      tx_kick_b = value;
        else if (name == "tx_kick_gain_a") tx_kick_gain_a = value;
        else if (name == "tx_kick_gain_b") tx_kick_gain_b = value;
        else if (name == "fd_tail_a")      fd_tail_a = value;
        else if (name == "fd_tail_b")      fd_tail_b = value;
        else if (name == "fd_tail_gain_a") fd_tail_gain_a = value;
        else if (name == "fd_tail_gain_b") fd_tail_gain_b = value;
        else if (name == "tau_fd_a")       tau_fd_a = value;
        else if (name == "tau_fd_b")       tau_fd_b = value;
        else if (name == "fd_fall_a")      fd_fall_a = value;
        else if (name == "fd_fall_b")      fd_fall_b = value;
        else if (name == "release_a")      release_a = value;
        else if (name == "release_b")      release_b = value;
        else if (name == "cmp_coupling")   cmp_coupling = value;
        else if (name == "cmp_offset")     cmp_offset = value;
        else if (name == "cmp_noise")      cmp_noise = value;
        else if (name == "noise_on")       noise_on = value;
        else if (name == "lorentz_count")  lorentz_count = value;
        else known = 1'b0;
    endtask

    // Store one Lorentzian value, kind 0 to 3 for rms and tau of port A, then of port B
    task automatic set_lorentz(input string name, input real value, output bit known);
        integer index;
        known = 1'b0;
        for (index = 0; index < LORENTZIANS; index++) begin
            if (name == $sformatf("lorentz_rms_a_%0d", index)) begin lorentz_rms_a[index] = value; given_lorentz[0][index]++; known = 1'b1; end
            if (name == $sformatf("lorentz_tau_a_%0d", index)) begin lorentz_tau_a[index] = value; given_lorentz[1][index]++; known = 1'b1; end
            if (name == $sformatf("lorentz_rms_b_%0d", index)) begin lorentz_rms_b[index] = value; given_lorentz[2][index]++; known = 1'b1; end
            if (name == $sformatf("lorentz_tau_b_%0d", index)) begin lorentz_tau_b[index] = value; given_lorentz[3][index]++; known = 1'b1; end
        end
    endtask

    // Load parameters as name and value pairs, # starts a comment
    task automatic load(input string path);
        integer file, count, index;
        string line, name;
        real value;
        bit known;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "channel_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0 || line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
            name = "";
            if ($sscanf(line, "%s %g", name, value) != 2)
                $fatal(1, "channel_model: %s: unreadable line: %s", path, line);
            set_value(name, value, known);
            if (known) begin
                for (index = 0; index < NAMES; index++)
                    if (name == NAME[index]) given[index]++;
            end else begin
                set_lorentz(name, value, known);
            end
            if (!known) $fatal(1, "channel_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
    endtask

    // Refuse a file that gives a parameter twice or leaves one out
    // A file without its Lorentzian, trim-step or hold-transfer lines would
    // otherwise run on the defaults and give a quieter, wrongly trimmed channel.
    task automatic check(input string path);
        integer index, kind, count;
        for (index = 0; index < NAMES; index++)
            if (given[index] != 1)
                $fatal(1, "channel_model: %s gives %s %0d times, not once", path, NAME[index], given[index]);
        count = int'(lorentz_count);
        if (real'(count) != lorentz_count || count < 0 || count > LORENTZIANS)
            $fatal(1, "channel_model: %s: lorentz_count %g is not a whole number from 0 to %0d", path, lorentz_count, LORENTZIANS);
        for (kind = 0; kind < 4; kind++)
            for (index = 0; index < LORENTZIANS; index++)
                if (given_lorentz[kind][index] != (index < count ? 1 : 0))
                    $fatal(1, "channel_model: %s gives Lorentzian %0d of kind %0d %0d times with lorentz_count %0d",
                           path, index, kind, given_lorentz[kind][index], count);
        if (!(c_fd_a > 0 && c_fd_b > 0 && gain_a > 0 && gain_b > 0 && tau_a > 0 && tau_b > 0 && tau_fd_a > 0
              && tau_fd_b > 0 && fd_fall_a > 0 && fd_fall_b > 0 && slew_a > 0 && slew_b > 0 && cmp_coupling > 0 && vpix_step > 0))
            $fatal(1, "channel_model: %s: a gain, capacitance, time constant or slew rate is not positive", path);
        for (index = 0; index < count; index++)
            if (!(lorentz_tau_a[index] > 0 && lorentz_tau_b[index] > 0))
                $fatal(1, "channel_model: %s: Lorentzian %0d has no positive time constant", path, index);
    endtask

    // Standard normal draw
    function automatic real normal();
        normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        string path;
        integer index;
        for (index = 0; index < NAMES; index++) given[index] = 0;
        for (index = 0; index < LORENTZIANS; index++) begin
            for (int kind = 0; kind < 4; kind++) given_lorentz[kind][index] = 0;
            lorentz_rms_a[index] = 0.0;
            lorentz_rms_b[index] = 0.0;
            lorentz_tau_a[index] = 1.0;
            lorentz_tau_b[index] = 1.0;
        end
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "channel_model: give the parameter file as +parameters=FILE");
        load(path);
        check(path);
    end

    // VPIXEL, from the select switch and the bench's ripple
    real vpix;
    always @* vpix = (vpsel ? -vpix_step : 0.0) + vpix_ripple;

    // Port gains at their trim codes, port A with its half step
    real gain_now_a, gain_now_b;
    always @* begin
        gain_now_a = gain_a * (1.0 + trim_step_a * (real'(trima) - PORT_B_CODE) + half_step_a * trimh);
        gain_now_b = gain_b;
    end

    // FD-referred input of each port
    // While RST is high FD follows VPIXEL. Once it falls FD floats, and VPIXEL
    // reaches the port only through the follower's drain and its overlap
    // capacitances, as vpix_hold.
    // While TX is high FD sits above its final level by the gate's coupling and
    // the charge still on its way, and after TX falls the excess decays as the
    // column settles.
    real fd_reset_a, fd_reset_b, vpix_released;
    real lost_a, lost_b, excess_a, excess_b;
    real input_a, input_b;
    real column_a, column_b;
    always @* begin
        if (pix_rst) begin
            input_a = vpix_reset_a * vpix;
            input_b = vpix_reset_b * vpix;
        end else begin
            input_a = fd_reset_a + vpix_hold_a * (vpix - vpix_released) - lost_a + excess_a;
            input_b = fd_reset_b + vpix_hold_b * (vpix - vpix_released) - lost_b + excess_b;
        end
    end

    // FD step of a charge, with the bow of the FD capacitance
    function automatic real fd_step(input real charge, input real c_fd, input real bow);
        real linear;
        linear = charge / c_fd;
        fd_step = linear * (1.0 + bow * linear);
    endfunction

    // Ideal port outputs while the amplifier holds
    real stored_a, stored_b, target_a, target_b;
    always @* begin
        if (az) begin
            target_a = vref + offset_a;
            target_b = vref + offset_b;
        end else begin
            target_a = vref + offset_a + gain_now_a * (stored_a - column_a);
            target_b = vref + offset_b + gain_now_b * (stored_b - column_b);
        end
    end

    // Hold noise, each Lorentzian a first-order filtered white source
    real state_a [0:LORENTZIANS-1];
    real state_b [0:LORENTZIANS-1];
    real noise_a, noise_b;

    task automatic step_noise(input real interval);
        integer index;
        real decay;
        noise_a = 0.0;
        noise_b = 0.0;
        for (index = 0; index < LORENTZIANS; index++) begin
            decay = $exp(-interval / lorentz_tau_a[index]);
            state_a[index] = decay * state_a[index] + lorentz_rms_a[index] * $sqrt(1.0 - decay * decay) * normal();
            decay = $exp(-interval / lorentz_tau_b[index]);
            state_b[index] = decay * state_b[index] + lorentz_rms_b[index] * $sqrt(1.0 - decay * decay) * normal();
            noise_a += state_a[index];
            noise_b += state_b[index];
        end
    endtask

    // Follow a level at once upwards and at a limited rate downwards, over one step
    function automatic real follow(input real now, input real level, input real fall);
        follow = level < now - fall * STEP_NS * 1.0e-9 ? now - fall * STEP_NS * 1.0e-9 : level;
    endfunction

    // Slew, then first-order settling over one step
    function automatic real settle(input real now, input real target, input real tau, input real slew);
        real change, limit;
        change = (target - now) * (1.0 - $exp(-STEP_NS * 1.0e-9 / tau));
        limit = slew * STEP_NS * 1.0e-9;
        if (change > limit) change = limit;
        if (change < -limit) change = -limit;
        settle = now + change;
    endfunction

    // Step the channel
    // The gates are sampled once a step, as the circuit would see them, so the
    // zero-width pulses that an RTL simulator can put on a register's output
    // between two nonblocking assignments never count as edges.
    real settled_a, settled_b, noise_stored_a, noise_stored_b, released_a, released_b;
    real held_a, held_b;
    real moved_a, moved_b, tail_a, tail_b;
    logic was_rst, was_tx, was_az, was_crst, was_cmpclk;
    integer steps, since_fall;

    initial begin
        #0;
        for (int index = 0; index < LORENTZIANS; index++) begin
            state_a[index] = 0.0;
            state_b[index] = 0.0;
        end
        step_noise(1.0e3);
        settled_a = vref + offset_a;
        settled_b = vref + offset_b;
        stored_a = 0.0;
        stored_b = 0.0;
        noise_stored_a = 0.0;
        noise_stored_b = 0.0;
        released_a = 0.0;
        released_b = 0.0;
        fd_reset_a = 0.0;
        column_a = 0.0;
        column_b = 0.0;
        fd_reset_b = 0.0;
        vpix_released = 0.0;
        lost_a = 0.0;
        lost_b = 0.0;
        excess_a = 0.0;
        excess_b = 0.0;
        moved_a = 0.0;
        moved_b = 0.0;
        tail_a = 0.0;
        tail_b = 0.0;
        since_fall = -1;
        held_a = vref;
        held_b = vref;
        {was_rst, was_tx, was_az, was_crst, was_cmpclk} = '1;
        steps = 0;
        forever begin
            #(STEP_NS);
            steps++;
            if (steps % int'(NOISE_STEP_NS / STEP_NS) == 0) step_noise(NOISE_STEP_NS * 1.0e-9);

            // Release FD from reset
            if (was_rst && !pix_rst) begin
                fd_reset_a = vpix_reset_a * vpix;
                fd_reset_b = vpix_reset_b * vpix;
                vpix_released = vpix;
                lost_a = 0.0;
                lost_b = 0.0;
                excess_a = 0.0;
                excess_b = 0.0;
                since_fall = -1;
            end

            // Transfer the waiting charge
            if (!was_tx && tx) begin
                moved_a = fd_step(charge_a, c_fd_a, fd_bow_a);
                moved_b = fd_step(charge_b, c_fd_b, fd_bow_b);
                lost_a += moved_a;
                lost_b += moved_b;
                excess_a = tx_kick_a + tx_kick_gain_a * moved_a;
                excess_b = tx_kick_b + tx_kick_gain_b * moved_b;
                since_fall = -1;
            end

            // Let the excess decay once TX has fallen
            if (was_tx && !tx) begin
                tail_a = fd_tail_a + fd_tail_gain_a * moved_a;
                tail_b = fd_tail_b + fd_tail_gain_b * moved_b;
                since_fall = 0;
            end
            if (since_fall >= 0) begin
                excess_a = tail_a * $exp(-since_fall * STEP_NS * 1.0e-9 / tau_fd_a);
                excess_b = tail_b * $exp(-since_fall * STEP_NS * 1.0e-9 / tau_fd_b);
                since_fall++;
            end

            // Autozero release: store the input, the hold noise and the sampled release noise
            if (was_az && !az) begin
                stored_a = column_a;
                stored_b = column_b;
                noise_stored_a = noise_a;
                noise_stored_b = noise_b;
                released_a = noise_on * release_a * normal();
                released_b = noise_on * release_b * normal();
            end

            // Let the column follow FD, falling no faster than its load discharges it
            column_a = follow(column_a, input_a, fd_fall_a);
            column_b = follow(column_b, input_b, fd_fall_b);

            if (sel) begin
                settled_a = settle(settled_a, target_a, tau_a, slew_a);
                settled_b = settle(settled_b, target_b, tau_b, slew_b);
            end

            // Add the noise behind the settling, since the fitted spectrum has the port's bandwidth
            if (az) begin
                out_a = settled_a;
                out_b = settled_b;
            end else begin
                out_a = settled_a + noise_on * gain_now_a * (noise_a - noise_stored_a + released_a);
                out_b = settled_b + noise_on * gain_now_b * (noise_b - noise_stored_b + released_b);
            end

            // Comparator behind the coupling capacitors, which CRST resets to VREF
            if (was_crst && !crst) begin
                held_a = out_a;
                held_b = out_b;
            end
            if (!was_cmpclk && cmpclk)
                cmp = cmp_coupling * ((swap ? out_b - held_b : out_a - held_a) - (swap ? out_a - held_a : out_b - held_b))
                      + cmp_offset + noise_on * cmp_noise * normal() > 0.0;
            if (!cmpclk) cmp = 1'b0;

            {was_rst, was_tx, was_az, was_crst, was_cmpclk} = {pix_rst, tx, az, crst, cmpclk};
        end
    end

    initial begin
        cmp = 1'b0;
        out_a = 0.8;
        out_b = 0.8;
    end

endmodule
