// diosar analog channel model

`timescale 1ns / 1ps

// One side of the filter: biquad, output pole and odd curvature
module diosar_model_side (
    input  logic clk_step,
    input  real  current,
    input  real  gain,
    input  real  b0,
    input  real  a1,
    input  real  a2,
    input  real  c0,
    input  real  c1,
    input  real  k3,
    output real  out,
    output real  out_last
);

    real x1, x2, u1, u2, v1, w1;
    real x, u, w;

    // Biquad, then the output pole, then the curvature
    always @(posedge clk_step) begin
        x = gain * current;
        u = b0 * (x + 2.0 * x1 + x2) - a1 * u1 - a2 * u2;
        x2 = x1;
        x1 = x;
        u2 = u1;
        u1 = u;

        w = c0 * (u + v1) - c1 * w1;
        v1 = u;
        w1 = w;

        out_last = out;
        out = w - k3 * w * w * w;
    end

    // Start from the DC solution of the present input
    task settle;
        x1 = gain * current;
        x2 = x1;
        u1 = x1;
        u2 = x1;
        v1 = x1;
        w1 = x1;
        out = w1 - k3 * w1 * w1 * w1;
        out_last = out;
    endtask

endmodule

module diosar_model (
    input  logic       clk,
    input  logic       mode,
    input  logic       hold,
    input  logic       cmp_en,
    input  logic [6:0] dacp,
    input  logic [6:0] dacn,
    input  real        iin,
    output logic       cmpp,
    output logic       cmpn,
    output real        vheld
);

    localparam int GROUPS = 7;

    // Parameters, read from the file named by +params
    real vdd;
    real gain_wide, f0_wide, q_wide, pole_wide, k3_wide;
    real gain_lownoise, f0_lownoise, q_lownoise, pole_lownoise, k3_lownoise;
    real memory_wide, memory_lownoise, sample_delay, cm;
    real weight_p[GROUPS], weight_n[GROUPS];
    real vos, vos_cm, vos_low, vos_low_cm;
    real noise_wide, noise_lownoise = -1.0, noise_cmp, noise_cmp_low;
    real tdec, tdec_low, tdec_strong, drive_small, drive_strong;

    real step = 0.5;
    real noise_scale = 1.0;
    integer seed = 1;
    logic clk_step = 1'b0;
    logic loaded = 1'b0;

    real outp, outn, previous;
    real last_rise = 0.0;

    // Fill one named parameter
    function automatic bit assign_parameter(input string name, input real value);
        assign_parameter = 1'b1;
        if (name == "vdd_v") vdd = value;
        else if (name == "gain_wide_ohm") gain_wide = value;
        else if (name == "f0_wide_hz") f0_wide = value;
        else if (name == "q_wide") q_wide = value;
        else if (name == "pole_wide_hz") pole_wide = value;
        else if (name == "k3_wide_per_v2") k3_wide = value;
        else if (name == "gain_lownoise_ohm") gain_lownoise = value;
        else if (name == "f0_lownoise_hz") f0_lownoise = value;
        else if (name == "q_lownoise") q_lownoise = value;
        else if (name == "pole_lownoise_hz") pole_lownoise = value;
        else if (name == "k3_lownoise_per_v2") k3_lownoise = value;
        else if (name == "track_memory_wide") memory_wide = value;
        else if (name == "track_memory_lownoise") memory_lownoise = value;
        else if (name == "sample_delay_s") sample_delay = value * 1e9;
        else if (name == "cm_v") cm = value;
        else if (name == "weight_p6_v") weight_p[6] = value;
        else if (name == "weight_p5_v") weight_p[5] = value;
        else if (name == "weight_p4_v") weight_p[4] = value;
        else if (name == "weight_p3_v") weight_p[3] = value;
        else if (name == "weight_p2_v") weight_p[2] = value;
        else if (name == "weight_p1_v") weight_p[1] = value;
        else if (name == "weight_p0_v") weight_p[0] = value;
        else if (name == "weight_n6_v") weight_n[6] = value;
        else if (name == "weight_n5_v") weight_n[5] = value;
        else if (name == "weight_n4_v") weight_n[4] = value;
        else if (name == "weight_n3_v") weight_n[3] = value;
        else if (name == "weight_n2_v") weight_n[2] = value;
        else if (name == "weight_n1_v") weight_n[1] = value;
        else if (name == "weight_n0_v") weight_n[0] = value;
        else if (name == "vos_v") vos = value;
        else if (name == "vos_cm_v") vos_cm = value;
        else if (name == "vos_low_v") vos_low = value;
        else if (name == "vos_low_cm_v") vos_low_cm = value;
        else if (name == "noise_v") noise_wide = value;
        else if (name == "noise_cmp_v") noise_cmp = value;
        else if (name == "noise_cmp_low_v") noise_cmp_low = value;
        else if (name == "tdec_s") tdec = value * 1e9;
        else if (name == "tdec_low_s") tdec_low = value * 1e9;
        else if (name == "tdec_strong_s") tdec_strong = value * 1e9;
        else if (name == "drive_small_v") drive_small = value;
        else if (name == "drive_strong_v") drive_strong = value;
        else assign_parameter = 1'b0;
    endfunction

    // Read the parameter file
    initial begin : read_parameters
        string path, line, name;
        real value;
        integer file, count, found;
        found = 0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "diosar_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "diosar_model: cannot open %0s", path);
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "diosar_model: unreadable line in %0s: %0s", path, line);
            // Take the low-noise mode's sampled noise where the file gives it, and the wide mode's otherwise
            if (name == "noise_lownoise_v")
                noise_lownoise = value;
            else if (!assign_parameter(name, value))
                $fatal(1, "diosar_model: unknown parameter %0s in %0s", name, path);
            else
                found = found + 1;
        end
        $fclose(file);
        if (found != 41)
            $fatal(1, "diosar_model: %0s holds %0d parameters, not 41", path, found);
        if (noise_lownoise < 0.0)
            noise_lownoise = noise_wide;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if ($test$plusargs("noise=0"))
            noise_scale = 0.0;
        loaded = 1'b1;
    end

    // Bilinear transform of w0^2 / (s^2 + s*w0/q + w0^2) and of p / (s + p) for each mode
    real b0[2], a1[2], a2[2], c0[2], c1[2];
    real update_time = 0.0;

    function automatic void discretise(input int index, input real f0, input real q, input real pole);
        real omega, wp, k, a0;
        omega = 2.0 * 3.141592653589793 * f0;
        wp    = 2.0 * 3.141592653589793 * pole;
        k     = 2.0 / (step * 1e-9);
        a0    = k * k + k * omega / q + omega * omega;
        b0[index] = omega * omega / a0;
        a1[index] = (2.0 * omega * omega - 2.0 * k * k) / a0;
        a2[index] = (k * k - k * omega / q + omega * omega) / a0;
        c0[index] = wp / (k + wp);
        c1[index] = (wp - k) / (k + wp);
    endfunction


    // Filter steps, half a step away from the input's updates
    initial begin
        wait (loaded);
        discretise(0, f0_wide, q_wide, pole_wide);
        discretise(1, f0_lownoise, q_lownoise, pole_lownoise);
        #(step / 2.0);
        forever begin
            clk_step = 1'b1;
            update_time = $realtime;
            #(step / 2.0) clk_step = 1'b0;
            #(step / 2.0);
        end
    end

    // Filter, one instance a side; the side fed from iinp drives outn
    real current_p, current_n, gain, k3;
    always @* begin
        current_p = -iin / 2.0;
        current_n = iin / 2.0;
        gain = mode ? gain_lownoise : gain_wide;
        k3 = mode ? k3_lownoise : k3_wide;
    end

    real outp_last, outn_last;
    diosar_model_side side_p (
        .clk_step(clk_step), .current(current_p), .gain(gain), .k3(k3), .out(outn), .out_last(outn_last),
        .b0(b0[mode]), .a1(a1[mode]), .a2(a2[mode]), .c0(c0[mode]), .c1(c1[mode])
    );
    diosar_model_side side_n (
        .clk_step(clk_step), .current(current_n), .gain(gain), .k3(k3), .out(outp), .out_last(outp_last),
        .b0(b0[mode]), .a1(a1[mode]), .a2(a2[mode]), .c0(c0[mode]), .c1(c1[mode])
    );

    // Draw a standard normal number (Box-Muller)
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // Bring filter and sampler to the operating point of the present input
    task settle;
        side_p.settle();
        side_n.settle();
        previous = side_n.out - side_p.out;
        vheld = previous;
    endtask

    // Sample with the track memory of the previous sample, and the sampled noise
    // The output is extrapolated from the last two steps, because the sampling instant follows the last step.
    always @(posedge hold) begin : sample
        real share, output_now, memory;
        #(sample_delay);
        share = ($realtime - update_time) / step;
        output_now = (outp - outn) + share * ((outp - outn) - (outp_last - outn_last));
        memory = mode ? memory_lownoise : memory_wide;
        vheld = (1.0 - memory) * output_now + memory * previous + noise_scale * (mode ? noise_lownoise : noise_wide) * gaussian();
        previous = vheld;
    end

    // Top plates after the switched groups
    function automatic real residue();
        residue = vheld;
        for (int group = 0; group < GROUPS; group++)
            residue = residue - (dacp[group] ? weight_p[group] : 0.0) + (dacn[group] ? weight_n[group] : 0.0);
    endfunction

    function automatic real common_mode();
        common_mode = cm;
        for (int group = 0; group < GROUPS; group++)
            common_mode = common_mode - 0.5 * ((dacp[group] ? weight_p[group] : 0.0) + (dacn[group] ? weight_n[group] : 0.0));
    endfunction

    // Interpolate between the two measured common modes, held at the ends
    function automatic real across(input real level, input real high, input real low);
        real share;
        share = (vos_cm - level) / (vos_cm - vos_low_cm);
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        across = high + share * (low - high);
    endfunction

    // Decision time from the falling clock edge, regeneration from the half-LSB point
    function automatic real decision_time(input real drive, input real level);
        real tau, start;
        tau = (tdec - tdec_strong) / $ln(drive_strong / drive_small);
        start = across(level, tdec, tdec_low);
        if (drive >= drive_strong)
            decision_time = start - tau * $ln(drive_strong / drive_small);
        else
            decision_time = start + tau * $ln(drive_small / drive);
    endfunction

    // Comparator, return-to-zero outputs
    always @(posedge clk) begin
        last_rise = $realtime;
        cmpp <= 1'b0;
        cmpn <= 1'b0;
    end

    always @(negedge clk) begin : decide
        real level, input_voltage, delay, window;
        if (cmp_en && loaded) begin
            level = common_mode();
            input_voltage = residue() - across(level, vos, vos_low)
                          + noise_scale * across(level, noise_cmp, noise_cmp_low) * gaussian();
            window = $realtime - last_rise;
            if (input_voltage != 0.0) begin
                delay = decision_time(input_voltage > 0.0 ? input_voltage : -input_voltage, level);
                // A decision later than the next rising edge is lost, as the comparator resets first
                if (delay < window) begin
                    if (input_voltage > 0.0) cmpp <= #(delay) 1'b1;
                    else                     cmpn <= #(delay) 1'b1;
                end
            end
        end
    end

    initial begin
        cmpp = 1'b0;
        cmpn = 1'b0;
        vheld = 0.0;
        previous = 0.0;
    end

endmodule
