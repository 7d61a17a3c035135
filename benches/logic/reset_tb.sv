// Reset test of the SAR logic

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 4.0;
    localparam int RESETS = 120;
    localparam int WATCH_EDGES = 240;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b0;
    logic       cmpp = 1'b0;
    logic       cmpn = 1'b0;
    wire        hold;
    wire        cmp_en;
    wire  [6:0] dacp;
    wire  [6:0] dacn;
    wire  [7:0] data;
    wire        valid;

    integer seed = 1;
    integer resets = 0;
    integer samples = 0;
    integer unknown = 0;
    integer watching = 0;
    integer during_decision = 0;
    integer short_pulses = 0;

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

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1.0e6;
    endfunction

    // Run the clock from time zero, with every register of the logic still unknown
    always #(PERIOD / 2) clk = ~clk;

    // Decide once every time clk is low, as a return-to-zero comparator does
    always @(negedge clk) begin
        #(uniform(0.2, 1.9));
        if (!clk) begin
            if ($random(seed) & 1) cmpp = 1'b1;
            else                   cmpn = 1'b1;
        end
    end

    always @(posedge clk) begin
        cmpp = 1'b0;
        cmpn = 1'b0;
    end

    // Count unknown outputs after each edge while the watch lasts
    task automatic inspect;
        logic [24:0] outputs;
        outputs = {hold, cmp_en, dacp, dacn, data, valid};
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 25; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown = unknown + 1;
                if (unknown <= 20)
                    $display("unknown output bit %0d at %0.3f ns: hold %b cmp_en %b dacp %b dacn %b data %b valid %b",
                             bit_index, $realtime, hold, cmp_en, dacp, dacn, data, valid);
            end
    endtask

    always @(clk) begin
        #0.3;
        if (watching > 0 && rst_n) begin
            inspect();
            watching = watching - 1;
        end
    end

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("reset test with seed %0d", seed);

        // Let the logic run from unknown state
        #(uniform(20.0, 60.0));

        for (int index = 0; index < RESETS; index++) begin
            // Assert reset at a random phase, or while a decision is under way
            case ($unsigned($random(seed)) % 3)
                0: ;
                1: begin
                    @(negedge clk);
                    #(uniform(0.05, 1.8));
                end
                2: begin
                    @(posedge cmpp or posedge cmpn);
                    #(uniform(0.0, 0.1));
                    during_decision = during_decision + 1;
                end
            endcase
            rst_n = 1'b0;
            resets = resets + 1;

            // Hold reset for part of a clock or for a few clocks
            if ($unsigned($random(seed)) % 4 == 0) begin
                #(uniform(0.2, PERIOD - 0.2));
                short_pulses = short_pulses + 1;
            end else begin
                #(uniform(PERIOD, 4 * PERIOD));
            end
            mode = $random(seed) & 1;
            rst_n = 1'b1;
            watching = WATCH_EDGES;

            // Change mode at a random clock, then run until the next reset
            #(uniform(0.0, 40 * PERIOD));
            mode = $random(seed) & 1;
            #(uniform(0.0, 100 * PERIOD));
        end
        wait (watching == 0);

        $display("resets %0d during_decision %0d short_pulses %0d samples %0d unknown %0d",
                 resets, during_decision, short_pulses, samples, unknown);
        $display("reset test done");
        $finish;
    end

endmodule
