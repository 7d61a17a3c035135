// Self-checking bench of the SAR logic around the model

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 4.0;
    localparam real STEP = 1.0;
    localparam real PI = 3.141592653589793;
    localparam int SEGMENTS = 90;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    wire        cmpp;
    wire        cmpn;
    wire        hold;
    wire        cmp_en;
    wire  [6:0] dacp;
    wire  [6:0] dacn;
    wire  [7:0] data;
    wire        valid;
    real        current = 0.0;
    real        held;

    integer seed = 1;
    integer records;
    logic   reset_seen = 1'b1;
    real    full_scale;
    real    level = 0.0;
    real    amplitude = 0.0;
    real    frequency = 0.0;
    real    phase = 0.0;
    integer tones = 0;
    integer levels = 0;
    integer mode_changes = 0;
    integer resets = 0;

    sar_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .mode  (mode),
        .cmpp  (cmpp),
        .cmpn  (cmpn),
        .hold  (hold),
        .cmp_en(cmp_en),
        .dacp  (dacp),
        .dacn  (dacn),
        .data  (data),
        .valid (valid)
    );

    diosar_model model (
        .clk   (clk),
        .mode  (mode),
        .hold  (hold),
        .cmp_en(cmp_en),
        .dacp  (dacp),
        .dacn  (dacn),
        .iin   (current),
        .cmpp  (cmpp),
        .cmpn  (cmpn),
        .vheld (held)
    );

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    // Drive the input current from the segment's level and tone
    always #(STEP) current = level + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9 + phase);

    // Record inputs at each rising edge and outputs just after it
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin : record
        logic reset_at_edge, rst_n_at_edge, mode_at_edge;
        reset_at_edge = reset_seen;
        reset_seen = 1'b0;
        rst_n_at_edge = rst_n;
        mode_at_edge = mode;
        #0.5;
        $fdisplay(records, "%0d %0d %0d %0d %0d %0d %.9e",
                  reset_at_edge, rst_n_at_edge, mode_at_edge, hold, valid, data, held);
    end

    // Wait for the next rising edge and some more clocks, then for a phase away from the edge
    task automatic settle(input integer clocks);
        repeat (clocks + 1) @(posedge clk);
        #(uniform(1.0, PERIOD - 0.6));
    endtask

    // Choose a DC level or a tone for the next segment
    task automatic choose_signal;
        if ($unsigned($random(seed)) % 3 == 0) begin
            level = uniform(-1.1, 1.1) * full_scale;
            amplitude = 0.0;
            levels = levels + 1;
        end else begin
            level = uniform(-0.05, 0.05) * full_scale;
            amplitude = uniform(0.1, 1.0) * full_scale;
            frequency = uniform(0.05e6, 9.0e6);
            phase = uniform(0.0, 2.0 * PI);
            tones = tones + 1;
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("records=%s", path)) path = "logic_records.txt";
        if (!$value$plusargs("full_scale=%f", full_scale)) $fatal(1, "no full-scale current, give +full_scale=AMPERES");
        records = $fopen(path, "w");
        if (records == 0) $fatal(1, "cannot open %s", path);
        $display("logic bench with seed %0d", seed);

        // Release reset away from a clock edge
        settle(3);
        rst_n = 1'b1;

        for (int segment = 0; segment < SEGMENTS; segment++) begin
            choose_signal();

            // Change mode at a random frame position
            if ($unsigned($random(seed)) % 4 != 0) begin
                settle($unsigned($random(seed)) % 60);
                mode = ~mode;
                mode_changes = mode_changes + 1;
            end

            // Reset at a random time in some segments
            if ($unsigned($random(seed)) % 8 == 0) begin
                settle($unsigned($random(seed)) % 80);
                rst_n = 1'b0;
                resets = resets + 1;
                settle(1 + $unsigned($random(seed)) % 3);
                rst_n = 1'b1;
            end

            settle(100 + $unsigned($random(seed)) % 300);
        end

        $display("segments %0d levels %0d tones %0d mode_changes %0d resets %0d",
                 SEGMENTS, levels, tones, mode_changes, resets);
        $fclose(records);
        $display("logic bench done");
        $finish;
    end

endmodule
