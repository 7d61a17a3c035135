// Overlap test of the SAR logic

`timescale 1ns / 1ps

module overlap_tb;

    localparam real PERIOD = 4.0;
    localparam real FIRST_RISE = 0.5;
    localparam real HELD = 0.2;
    localparam int CASES = 12;
    localparam int FRAMES = 3 * CASES;

    // Comparator outputs of one decision: which rise, the gap from cmpp's rise to cmpn's, which fall after HELD
    string name;
    bit    p_rises;
    bit    n_rises;
    real   n_after_p;
    bit    p_falls;
    bit    n_falls;

    task automatic pick(input int index);
        case (index)
            0:  begin name = "p alone";               {p_rises, n_rises, p_falls, n_falls} = 4'b1000; n_after_p = 0.0;    end
            1:  begin name = "n alone";               {p_rises, n_rises, p_falls, n_falls} = 4'b0100; n_after_p = 0.0;    end
            2:  begin name = "together";              {p_rises, n_rises, p_falls, n_falls} = 4'b1100; n_after_p = 0.0;    end
            3:  begin name = "together, n falls";     {p_rises, n_rises, p_falls, n_falls} = 4'b1101; n_after_p = 0.0;    end
            4:  begin name = "together, p falls";     {p_rises, n_rises, p_falls, n_falls} = 4'b1110; n_after_p = 0.0;    end
            5:  begin name = "p 1 ps first";          {p_rises, n_rises, p_falls, n_falls} = 4'b1100; n_after_p = 0.001;  end
            6:  begin name = "p 4 ps first, n falls"; {p_rises, n_rises, p_falls, n_falls} = 4'b1101; n_after_p = 0.004;  end
            7:  begin name = "p 200 ps first";        {p_rises, n_rises, p_falls, n_falls} = 4'b1100; n_after_p = 0.2;    end
            8:  begin name = "n 1 ps first";          {p_rises, n_rises, p_falls, n_falls} = 4'b1100; n_after_p = -0.001; end
            9:  begin name = "n 4 ps first, p falls"; {p_rises, n_rises, p_falls, n_falls} = 4'b1110; n_after_p = -0.004; end
            10: begin name = "n 200 ps first";        {p_rises, n_rises, p_falls, n_falls} = 4'b1100; n_after_p = -0.2;   end
            default: begin name = "n 4 ps first, n falls"; {p_rises, n_rises, p_falls, n_falls} = 4'b1101; n_after_p = -0.004; end
        endcase
    endtask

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

    integer frame = 0;
    integer bit_index = -1;
    bit     answer = 1'b0;
    integer decisions = 0;
    integer overlapping = 0;
    integer both_latches = 0;
    integer dac_wrong = 0;
    integer code_wrong = 0;
    integer frames_checked = 0;
    integer failures = 0;
    logic       frame_wrong = 1'b0;
    logic [7:0] expected = '0;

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

    always #(PERIOD / 2) clk = ~clk;

    function automatic int pointed(input logic [7:0] pointer);
        pointed = -1;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (pointer[bit_index]) pointed = bit_index;
    endfunction

    // Drive one decision in each low half of clk while the sampler holds
    always @(negedge clk) begin
        bit_index = pointed(dut.pointer);
        pick((frame + 7 - bit_index) % CASES);
        answer = p_rises && !(n_rises && n_after_p < 0.0);

        if (hold && bit_index >= 0 && rst_n) begin
            decisions = decisions + 1;
            overlapping = overlapping + (p_rises && n_rises);
            expected[bit_index] = answer;
            #(FIRST_RISE);

            // Raise the outputs in their order, both in one step when the gap is zero
            if (n_after_p == 0.0) begin
                cmpp = p_rises;
                cmpn = n_rises;
            end else if (n_after_p > 0.0) begin
                cmpp = 1'b1;
                #(n_after_p) cmpn = 1'b1;
            end else begin
                cmpn = 1'b1;
                #(-n_after_p) cmpp = 1'b1;
            end
            #(HELD);
            if (p_falls) cmpp = 1'b0;
            if (n_falls) cmpn = 1'b0;

            // Check that one latch set and that the capacitor switched its side
            #(PERIOD / 2 - FIRST_RISE - HELD - 0.3);
            if (dut.bitp[bit_index] & dut.bitn[bit_index]) begin
                both_latches = both_latches + 1;
                frame_wrong = 1'b1;
                if (both_latches <= 10)
                    $display("frame %0d bit %0d (%s): both latches set", frame, bit_index, name);
            end
            if (bit_index > 0 && (dacp[bit_index - 1] !== answer || dacn[bit_index - 1] !== !answer)) begin
                dac_wrong = dac_wrong + 1;
                frame_wrong = 1'b1;
                if (dac_wrong <= 10)
                    $display("frame %0d bit %0d (%s): dacp %b dacn %b, expected the %s side", frame, bit_index,
                             name, dacp[bit_index - 1], dacn[bit_index - 1], answer ? "P" : "N");
            end
        end
    end

    // Return to zero while clk is high
    always @(posedge clk) begin
        cmpp = 1'b0;
        cmpn = 1'b0;
    end

    // Compare the code with the answers at the end of each frame
    always @(negedge hold) begin
        #0.1;
        if (rst_n) begin
            if (data !== expected) begin
                code_wrong = code_wrong + 1;
                frame_wrong = 1'b1;
                if (code_wrong <= 10)
                    $display("frame %0d: code %b, expected %b", frame, data, expected);
            end
            frames_checked = frames_checked + 1;
            failures = failures + frame_wrong;
            frame_wrong = 1'b0;
            frame = frame + 1;
        end
    end

    initial begin
        $display("overlap test, %0d cases over %0d frames", CASES, FRAMES);
        // Reset before the first rising edge of clk
        #0.2 rst_n = 1'b0;
        #0.8 rst_n = 1'b1;
        wait (frames_checked == FRAMES);

        $display("decisions %0d overlapping %0d both_latches %0d dac_wrong %0d code_wrong %0d frames %0d failures %0d",
                 decisions, overlapping, both_latches, dac_wrong, code_wrong, frames_checked, failures);
        $display("overlap test done");
        $finish;
    end

endmodule
