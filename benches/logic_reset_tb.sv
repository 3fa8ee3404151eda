// Counter reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam time PERIOD = 100;
    localparam time HIGH = 50;
    localparam time SETTLE = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic stop = 1'b0;
    logic [7:0] q;

    int checks = 0;
    int unknown = 0;

    counter dut (
        .clk  (clk),
        .rst_n(rst_n),
        .stop (stop),
        .q    (q)
    );

    // Clock high for the first half of each period
    always begin
        clk = 1'b1;
        #HIGH clk = 1'b0;
        #(PERIOD - HIGH);
    end

    // Count every output bit that is X or Z
    task automatic sample(input string label);
        int bad;
        bad = 0;
        for (int i = 0; i < 8; i++)
            if (q[i] === 1'bx || q[i] === 1'bz)
                bad++;
        checks += 8;
        unknown += bad;
        if (bad)
            $display("%8t  %-28s q = %b  %0d unknown", $time, label, q, bad);
        else
            $display("%8t  %-28s q = %b", $time, label, q);
    endtask

    task automatic sample_clocks(input int count, input string label);
        repeat (count) begin
            @(posedge clk);
            #SETTLE sample(label);
        end
    endtask

    // Reset opens on a rising edge and rst_n rises on the falling edge after it
    task automatic release_reset();
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        #1 sample("rst_n risen");
    endtask

    // Assert rst_n mid-phase, with the clock low or high
    task automatic assert_reset(input logic level, input string label);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #(HIGH / 2) rst_n = 1'b0;
        #1 sample(label);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 8);

        // Run the clock before any reset, flops still unknown
        #(3 * PERIOD);
        $display("%8t  %-28s q = %b  not counted", $time, "before reset", q);

        // Frame 1: stop toggles inside the reset
        assert_reset(1'b0, "rst_n fallen, clock low");
        @(negedge clk) stop = 1'b1;
        #1 sample("reset, stop high");
        @(negedge clk) stop = 1'b0;
        #1 sample("reset, stop low");
        @(posedge clk) #SETTLE sample("reset, clock high");
        release_reset();
        sample_clocks(20, "counting");

        // Stop mid-period, then hold
        #(PERIOD / 3) stop = 1'b1;
        sample_clocks(5, "stopped");

        // Frame 2: reset with stop still high, run to saturation
        assert_reset(1'b1, "rst_n fallen, stop high");
        @(negedge clk) stop = 1'b0;
        #1 sample("reset, stop dropped");
        release_reset();
        repeat (17) sample_clocks(16, "counting to full");

        // Frame 3: reset from the saturated count
        assert_reset(1'b0, "rst_n fallen, full");
        release_reset();
        sample_clocks(3, "counting");

        $display("unknown_outputs = %0d", unknown);
        $display("checks = %0d", checks);
        $display("reset test done");
        $finish;
    end

endmodule
