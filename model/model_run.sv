// balpix model run

`timescale 1ns / 1ps

module model_run;

    localparam real PERIOD_NS = 100.0;
    localparam real RESET_NS = 200.0;
    localparam int LONGEST_PERIODS = 262;

    logic       clk = 1'b0;
    logic       rst = 1'b1;
    logic       rst_n = 1'b0;
    real        photocurrent = 0.0;
    logic       stop;
    logic [7:0] q;
    real        v_pd;
    real        v_pd0;
    real        crossing_time;
    real        trip_time;

    real currents[$];
    real current;
    string path;
    int  file;
    int  periods;

    pixel_model pixel (.*);

    // Count clock, high for the first half of each period
    always begin
        clk = 1'b1;
        #(PERIOD_NS / 2);
        clk = 1'b0;
        #(PERIOD_NS / 2);
    end

    initial begin

        // Read the photocurrents, one a line
        if ($value$plusargs("frames=%s", path) == 0)
            $fatal(1, "model_run: missing +frames");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_run: cannot open %s", path);
        while ($fscanf(file, "%f", current) == 1)
            currents.push_back(current);
        $fclose(file);
        if (currents.size() == 0)
            $fatal(1, "model_run: no photocurrent in %s", path);

        // Run one frame a photocurrent: reset, open on a rising edge, release the counter on the falling edge
        foreach (currents[index]) begin
            photocurrent = currents[index];
            rst = 1'b1;
            rst_n = 1'b0;
            #(RESET_NS);
            @(posedge clk);
            rst = 1'b0;
            @(negedge clk);
            rst_n = 1'b1;

            // Wait for the trip and the synchronizer, or for saturation
            for (periods = 0; periods < LONGEST_PERIODS && !stop; periods++)
                @(negedge clk);
            repeat (3) @(negedge clk);

            $write("frame %0d photocurrent %.6e code %0d analog %.4f v_pd0 %.6f ",
                   index, photocurrent, q, stop ? trip_time * 1e9 / PERIOD_NS : 0.0, v_pd0);
            $display("crossing_time %.6e trip_time %.6e tripped %0d",
                     stop ? crossing_time : 0.0, stop ? trip_time : 0.0, stop);
        end
        $finish;
    end

endmodule
