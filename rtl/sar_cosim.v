// SAR logic for d_cosim

module sar_cosim (
    input  wire [4:0]  din,
    output wire [24:0] dout
);

    wire       hold;
    wire       cmp_en;
    wire [6:0] dacp;
    wire [6:0] dacn;
    wire [7:0] data;
    wire       valid;

    // Vectors in the order of the A-device's node lists, most significant first
    sar_logic logic_core (
        .clk   (din[4]),
        .rst_n (din[3]),
        .mode  (din[2]),
        .cmpp  (din[1]),
        .cmpn  (din[0]),
        .hold  (hold),
        .cmp_en(cmp_en),
        .dacp  (dacp),
        .dacn  (dacn),
        .data  (data),
        .valid (valid)
    );

    assign dout = {hold, cmp_en, dacp, dacn, data, valid};

endmodule
