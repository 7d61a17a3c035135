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
    logic [6:0] code;
    logic       primed;

    // Synchronise mode
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode_sync <= 2'b00;
        else        mode_sync <= {mode_sync[0], mode};

    assign last = mode_frame ? 6'(LOWNOISE_TRACK + DECISIONS - 1) : 6'(WIDE_TRACK + DECISIONS - 1);

    // Frame counter and conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_frame <= 1'b0;
            count      <= '0;
            hold       <= 1'b0;
            cmp_en     <= 1'b0;
            dacp       <= '0;
            dacn       <= '0;
            code       <= '0;
            data       <= '0;
            valid      <= 1'b0;
            primed     <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (count == last) begin
                // Take the last decision, report the code and start tracking
                count      <= '0;
                mode_frame <= mode_sync[1];
                hold       <= 1'b0;
                cmp_en     <= 1'b0;
                dacp       <= '0;
                dacn       <= '0;
                data       <= {code, cmpp};
                valid      <= primed;
                primed     <= 1'b1;
            end else begin
                count <= count + 6'd1;

                if (count == last - 6'(DECISIONS)) begin
                    // Open the sampler and enable the comparator
                    hold   <= 1'b1;
                    cmp_en <= 1'b1;
                end else if (hold) begin
                    // Keep a decision and lower the higher side
                    code <= {code[5:0], cmpp};
                    if (cmpp) dacp <= dacp | next_capacitor(count, last);
                    else      dacn <= dacn | next_capacitor(count, last);
                end
            end
        end
    end

    // One-hot capacitor of the decision that ends at this edge
    function automatic logic [6:0] next_capacitor(input logic [5:0] at, input logic [5:0] end_count);
        logic [5:0] remaining;
        remaining = end_count - at;
        next_capacitor = 7'd1 << (remaining - 6'd1);
    endfunction

endmodule
