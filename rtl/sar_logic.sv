// SAR conversion control

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       cmpp,
    input  logic       cmpn,
    output logic       hold,
    output logic       cmp_en,
    output logic [6:0] dacp,
    output logic [6:0] dacn,
    output logic [7:0] data,
    output logic       valid
);

    localparam int WIDE_TRACK = 2;
    localparam int LOWNOISE_TRACK = 32;
    localparam int DECISIONS = 8;

    logic [1:0] mode_sync;
    logic       mode_frame;
    logic [5:0] count;
    logic [5:0] last;
    logic [7:0] pointer;
    logic       clear;
    logic       primed;
    // Each pair of set latches locks the other out, a loop that Verilator must settle
    /* verilator lint_off UNOPTFLAT */
    logic [7:0] bitp;
    logic [7:0] bitn;
    logic [7:0] set_p;
    logic [7:0] set_n;
    /* verilator lint_on UNOPTFLAT */

    // Synchronise mode
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode_sync <= 2'b00;
        else        mode_sync <= {mode_sync[0], mode};

    assign last = mode_frame ? 6'(LOWNOISE_TRACK + DECISIONS - 1) : 6'(WIDE_TRACK + DECISIONS - 1);

    // Frame counter and decision pointer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_frame <= 1'b0;
            count      <= '0;
            hold       <= 1'b0;
            cmp_en     <= 1'b0;
            pointer    <= '0;
            clear      <= 1'b1;
            data       <= '0;
            valid      <= 1'b0;
            primed     <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (count == last) begin
                // Read the code from the latches and start tracking
                // The LSB is decided in the half cycle before this edge, so take it at its latch's data
                // pin to avoid the latch's own delay.
                count      <= '0;
                mode_frame <= mode_sync[1];
                hold       <= 1'b0;
                cmp_en     <= 1'b0;
                pointer    <= '0;
                clear      <= 1'b1;
                data       <= {bitp[7:1], bitp[0] | set_p[0]};
                valid      <= primed;
                primed     <= 1'b1;
            end else begin
                count <= count + 6'd1;

                if (count == last - 6'(DECISIONS)) begin
                    // Open the sampler and point at the MSB
                    hold    <= 1'b1;
                    cmp_en  <= 1'b1;
                    clear   <= 1'b0;
                    pointer <= 8'b1000_0000;
                end else begin
                    pointer <= pointer >> 1;
                end
            end
        end
    end

    // Set latches of the decisions
    // Each latch is transparent while clk is low and holds itself through its own output. The comparator
    // enters the data pin, never the gate, so that timing follows cmpp and cmpn through the latch to the
    // DAC. clear needs to gate only the hold term, because the pointer is zero whenever clear is high.
    // A metastable decision can raise both outputs within one evaluation, before either latch can lock out
    // the other, so cmpp itself keeps the N latch clear and outputs that rise together set the P latch alone.
    for (genvar bit_index = 0; bit_index < DECISIONS; bit_index++) begin : decision
        assign set_p[bit_index] = pointer[bit_index] & cmpp & ~bitn[bit_index];
        assign set_n[bit_index] = pointer[bit_index] & cmpn & ~cmpp & ~bitp[bit_index];

        always_latch
            if (!clk) bitp[bit_index] = (bitp[bit_index] & ~clear) | set_p[bit_index];

        always_latch
            if (!clk) bitn[bit_index] = (bitn[bit_index] & ~clear) | set_n[bit_index];
    end

    // Lower the higher side's capacitor
    // A decision too late for its window leaves both latches clear. Monotonic switching must still lower one
    // side, or every later decision is off by that capacitor, so once the pointer has moved on the N side
    // is lowered, as the code's 0 for that bit says. The P latch holds the N side up, so that a P latch
    // that sets while its N latch is still settling leaves exactly one side lowered, the one that the code
    // reads. The latches clear at the next low phase, so gate the outputs with clear to release the DAC at
    // the edge that starts tracking.
    logic [7:1] passed;

    for (genvar bit_index = 1; bit_index < DECISIONS; bit_index++) begin : window
        assign passed[bit_index] = |pointer[bit_index - 1:0];
    end

    assign dacp = bitp[7:1] & ~{7{clear}};
    assign dacn = (bitn[7:1] | passed) & ~bitp[7:1] & ~{7{clear}};

endmodule
