// diosar model testbench

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 4.0;
    localparam real INPUT_STEP = 0.5;
    localparam int  FRAME_LIMIT = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode = 1'b0;
    logic       hold, cmp_en, cmpp, cmpn, valid;
    logic [6:0] dacp, dacn;
    logic [7:0] data;
    real        iin = 0.0;
    real        vheld;

    real    tone_hz = 0.0;
    real    amplitude = 0.0;
    integer conversions = 0;
    integer skip = 0;
    integer written = 0;
    integer seen = 0;
    integer selected_mode = 0;
    string  codes_path, levels_path;
    integer codes_file;

    sar_logic logic_core (
        .clk(clk), .rst_n(rst_n), .mode(mode), .cmpp(cmpp), .cmpn(cmpn),
        .hold(hold), .cmp_en(cmp_en), .dacp(dacp), .dacn(dacn), .data(data), .valid(valid)
    );

    diosar_model dut (
        .clk(clk), .mode(mode), .hold(hold), .cmp_en(cmp_en), .dacp(dacp), .dacn(dacn),
        .iin(iin), .cmpp(cmpp), .cmpn(cmpn), .vheld(vheld)
    );

    // Clock, low for the first half period
    always #(PERIOD / 2.0) clk = ~clk;

    // Tone, updated between the filter's steps
    // Give the value at the filter's next step, half a step later, so that the filter adds no delay.
    always #(INPUT_STEP) if (tone_hz > 0.0)
        iin = amplitude * $sin(2.0 * 3.141592653589793 * tone_hz * ($realtime + INPUT_STEP / 2.0) * 1e-9);

    // Record each valid code with its held voltage
    always @(posedge clk) if (valid) begin
        seen = seen + 1;
        if (seen > skip && written < conversions) begin
            $fwrite(codes_file, "%0d %.9e\n", data, vheld);
            written = written + 1;
        end
    end

    // Convert one DC level from its operating point, which stands 2 ns before a rising edge as at t = 0
    task convert_level(input real level);
        integer target;
        rst_n = 1'b0;
        iin = level;
        @(posedge clk);
        #(PERIOD - 2.0);
        dut.settle();
        target = written + 1;
        #(1.0) rst_n = 1'b1;
        repeat (2 * FRAME_LIMIT) if (written < target) @(posedge clk);
        if (written < target)
            $fatal(1, "model_tb: no conversion of the level %g A", level);
    endtask

    // Assert the reset as an edge, which the logic's asynchronous reset needs
    initial begin
        rst_n = 1'b0;
        wait (dut.loaded);
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: give +codes=FILE");
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "model_tb: cannot write %0s", codes_path);
        void'($value$plusargs("mode=%d", selected_mode));
        mode = selected_mode[0];

        // Convert DC levels, one current a line
        if ($value$plusargs("levels=%s", levels_path)) begin : levels
            integer file, count;
            real level;
            string line;
            mode = 1'b0;
            file = $fopen(levels_path, "r");
            if (file == 0)
                $fatal(1, "model_tb: cannot open %0s", levels_path);
            conversions = 1 << 30;
            while (!$feof(file)) begin
                line = "";
                count = $fgets(line, file);
                if (line.len() == 0 || line[0] == "\n")
                    continue;
                if ($sscanf(line, "%f", level) != 1)
                    $fatal(1, "model_tb: unreadable level in %0s: %0s", levels_path, line);
                convert_level(level);
            end
            $fclose(file);
            $display("model_tb: converted %0d DC levels", written);
        end

        // Convert a tone after the filter has settled
        else begin
            if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
                $fatal(1, "model_tb: give +conversions=N");
            void'($value$plusargs("skip=%d", skip));
            if (!$value$plusargs("tone_hz=%f", tone_hz))
                $fatal(1, "model_tb: give +tone_hz=F or +levels=FILE");
            if (!$value$plusargs("amplitude_a=%f", amplitude))
                $fatal(1, "model_tb: give +amplitude_a=A");
            dut.settle();
            #(1.0) rst_n = 1'b1;
            repeat ((conversions + skip + 2) * FRAME_LIMIT) if (written < conversions) begin
                @(posedge clk);
                if (written > 0 && written % 256 == 0 && valid)
                    $display("model_tb: %0d conversions", written);
            end
            if (written < conversions)
                $fatal(1, "model_tb: %0d of %0d conversions after the clock limit", written, conversions);
            $display("model_tb: converted %0d tone samples in mode %0d", written, mode);
        end

        $fclose(codes_file);
        $finish;
    end

endmodule
