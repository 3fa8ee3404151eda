// balpix counter

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       stop,
    output logic [7:0] q
);

    // Gray code of 255, where the count holds
    localparam logic [7:0] GRAY_FULL = 8'b1000_0000;

    logic [7:0] gray;
    logic [7:0] binary;
    logic [7:0] binary_next;
    logic       enable;
    logic       gated_clk;

    // Decode Gray to binary
    always_comb
        for (int i = 0; i < 8; i++)
            binary[i] = ^(gray >> i);

    assign binary_next = binary + 8'd1;
    assign enable = !stop && gray != GRAY_FULL;

    // Gate the clock
`ifdef SYNTHESIS
    sg13g2_lgcp_1 clock_gate (
        .GATE(enable),
        .CLK (clk),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

    // Count in Gray code
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            gray <= '0;
        else
            gray <= binary_next ^ (binary_next >> 1);

    assign q = binary;

endmodule
