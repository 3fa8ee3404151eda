// Counter bench around the pixel model

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD = 100.0;
    localparam real HIGH = 50.0;
    localparam real STEP = 0.001;
    localparam int FULL = 255;
    localparam int RESET_PERIODS = 2;
    localparam int SETTLE_PERIODS = 3;
    localparam int HOLD_PERIODS = 5;
    localparam int WAIT_PERIODS = 300;
    localparam int LATE_WAIT_PERIODS = 420;
    localparam int RANDOM_FRAMES = 300;
    localparam int DARK_FRAMES = 8;
    localparam int LATE_FRAMES = 24;
    localparam int AIM_FRAMES = 12;
    localparam int EDGE_OFFSETS_PS = 3;
    localparam int CALIBRATION_FRAMES = 6;
    localparam real CALIBRATION_CURRENT = 10e-9;
    localparam real MID_PERIODS = 128.0;
    localparam real LATE_PERIODS = 330.0;
    localparam int EDGES[4] = '{15, 127, 128, 254};

    // Stop and every clock edge sit on the 1 ps time grid and the RTL has no
    // delays, so only a stop in the same time step as the sampling edge races
    // the synchronizer. Within that window either code is accepted.
    localparam real TIE = 0.0005;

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

    int    checks = 0;
    int    failures = 0;
    int    frames = 0;
    int    edge_frames = 0;
    int    tie_frames = 0;
    int    moves = 0;
    string kind = "start";
    real   opened = 0.0;
    real   stop_time = 0.0;
    logic  stopped = 1'b0;
    logic  frozen = 1'b0;
    real   mid_charge;
    real   late_charge;

    pixel_model pixel (
        .clk          (clk),
        .rst          (rst),
        .rst_n        (rst_n),
        .photocurrent (photocurrent),
        .stop         (stop),
        .q            (q),
        .v_pd         (v_pd),
        .v_pd0        (v_pd0),
        .crossing_time(crossing_time),
        .trip_time    (trip_time)
    );

    // Count clock, high for the first half of each period
    always begin
        clk = 1'b1;
        #(HIGH);
        clk = 1'b0;
        #(PERIOD - HIGH);
    end

    // Note the first rise of stop in each frame
    always @(posedge stop)
        if (!rst && !stopped) begin
            stop_time = $realtime;
            stopped = 1'b1;
        end

    // Count code changes once the count must be final
    always @(q)
        if (frozen) begin
            moves++;
            $display("  q moved to %0d at %.3f ns, %.3f periods after opening",
                     q, $realtime, ($realtime - opened) / PERIOD);
        end

    function automatic real uniform();
        int unsigned draw;
        draw = $urandom;
        return real'(draw) / 4294967296.0;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    task automatic check(input bit passed, input string message);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL frame %0d (%s, photocurrent %.6e A): %s", frames, kind, photocurrent, message);
        end
    endtask

    task automatic check_zero(input string moment);
        check(q == 8'd0, $sformatf("q is %0d %s, not 0", q, moment));
    endtask

    // First falling edge after a stop, the next one where stop ties with it
    function automatic real sampling_edge(input real time_after_opening);
        real edges;
        edges = $floor((time_after_opening + TIE - HIGH) / PERIOD) + 1.0;
        return opened + HIGH + edges * PERIOD;
    endfunction

    // Run one frame and check its code, returning stop's time after the opening or -1
    task automatic run_frame(input real current, input int wait_periods, output real elapsed);
        real  position;
        real  from_edge;
        real  freeze_at;
        real  saturation_edge;
        int   low;
        int   high;
        int   code;

        frames++;
        photocurrent = current;

        // Reset from a rising edge, checking q on every edge
        @(posedge clk);
        frozen = 1'b0;
        moves = 0;
        stopped = 1'b0;
        rst = 1'b1;
        rst_n = 1'b0;
        #(STEP);
        check_zero("just after rst_n fell");
        repeat (2 * RESET_PERIODS - 1) begin
            @(clk);
            #(STEP);
            check_zero("during reset");
        end

        // Open on a rising edge and release the counter on the falling edge
        @(posedge clk);
        rst = 1'b0;
        opened = $realtime;
        @(negedge clk);
        rst_n = 1'b1;
        #(STEP);
        check_zero("just after rst_n rose");
        #(PERIOD - HIGH - 2 * STEP);
        check_zero("before the first counted edge");

        // Wait for the trip or for the count to saturate
        saturation_edge = opened + (FULL + 0.5) * PERIOD;
        while (!stopped && $realtime < saturation_edge)
            @(clk or posedge stop);
        freeze_at = saturation_edge;
        if (stopped && sampling_edge(stop_time - opened) < freeze_at)
            freeze_at = sampling_edge(stop_time - opened);
        #(freeze_at + STEP - $realtime);
        frozen = 1'b1;

        // Wait for a late trip after saturation
        while (!stopped && $realtime < opened + wait_periods * PERIOD)
            @(posedge clk or posedge stop);

        // Read the code a few periods later
        #(SETTLE_PERIODS * PERIOD);
        code = int'(q);
        if (stopped) begin
            elapsed = stop_time - opened;
            position = elapsed / PERIOD;
            from_edge = (position - $floor(position) - 0.5) * PERIOD;
            if (distance(from_edge, 0.0) < TIE) begin
                low = int'($floor(position));
                high = low + 1;
                tie_frames++;
            end else begin
                low = int'($floor(position + 0.5));
                high = low;
            end
        end else begin
            elapsed = -1.0;
            position = -1.0;
            low = FULL;
            high = FULL;
        end
        if (low > FULL)
            low = FULL;
        if (high > FULL)
            high = FULL;
        if (low == high)
            check(code == low, $sformatf("code %0d, expected %0d for stop at %.5f periods",
                                         code, low, position));
        else
            check(code == low || code == high,
                  $sformatf("code %0d, expected %0d or %0d for stop at %.5f periods on the sampling edge",
                            code, low, high, position));

        // Check that the code holds until the next reset
        #(HOLD_PERIODS * PERIOD);
        check(int'(q) == code, $sformatf("code %0d read, %0d after %0d more periods", code, q, HOLD_PERIODS));
        check(moves == 0, $sformatf("q moved %0d times after the count was final", moves));
    endtask

    // Scale the current for a trip time near 1/I, doubling it where nothing tripped
    function automatic real calibrate_step(input real current, input real elapsed, input real target);
        return elapsed < 0.0 ? 2.0 * current : current * elapsed / target;
    endfunction

    // Find the current for a stop near a target time, and its charge to the trip
    task automatic calibrate(input real target, input real current, input int wait_periods,
                             output real charge);
        real elapsed;
        int  tries;

        run_frame(current, wait_periods, elapsed);
        for (tries = 1; tries < CALIBRATION_FRAMES && distance(elapsed, target) > 0.02 * target; tries++) begin
            current = calibrate_step(current, elapsed, target);
            run_frame(current, wait_periods, elapsed);
        end
        check(elapsed > 0.0, $sformatf("no trip in %0d calibration frames", tries));
        charge = current * (elapsed > 0.0 ? elapsed : target);
        $display("  calibration: stop %.3f periods after opening at %.4e A", elapsed / PERIOD, current);
    endtask

    // Charge to the trip against stop time, a power law through the calibration points
    function automatic real charge_at(input real target);
        real exponent;
        exponent = $ln(late_charge / mid_charge) / $ln(LATE_PERIODS / MID_PERIODS);
        return mid_charge * (target / (MID_PERIODS * PERIOD)) ** exponent;
    endfunction

    // Aim stop at a time after the opening by secant steps on log current and log time
    task automatic aim(input real target, inout real current);
        real elapsed;
        real previous_current;
        real previous_elapsed;
        real next;
        int  tries;

        run_frame(current, WAIT_PERIODS, elapsed);
        for (tries = 1; tries < AIM_FRAMES && distance(elapsed, target) >= TIE; tries++) begin
            if (elapsed < 0.0 || tries == 1 || distance(elapsed, previous_elapsed) < TIE)
                next = calibrate_step(current, elapsed, target);
            else
                next = $exp($ln(current) + ($ln(target) - $ln(elapsed))
                            * ($ln(current) - $ln(previous_current))
                            / ($ln(elapsed) - $ln(previous_elapsed)));
            previous_current = current;
            previous_elapsed = elapsed;
            current = next;
            run_frame(current, WAIT_PERIODS, elapsed);
        end
        edge_frames++;
        check(distance(elapsed, target) < TIE,
              $sformatf("stop aimed at %.4f periods landed at %.4f periods after %0d frames",
                        target / PERIOD, elapsed / PERIOD, tries));
        $display("  edge frame: stop %.0f ps from the sampling edge after %0d counts, code %0d",
                 (elapsed / PERIOD - $floor(elapsed / PERIOD) - 0.5) * PERIOD * 1000.0,
                 int'($floor(elapsed / PERIOD)), q);
    endtask

    initial begin
        int  seed;
        real elapsed;
        real target;
        real current;

        if ($value$plusargs("seed=%d", seed) == 0)
            $fatal(1, "logic_bench: missing +seed");
        void'($urandom(seed));
        $display("logic bench, seed %0d", seed);

        // Calibrate the charge to the trip at mid-scale and past full scale
        kind = "calibration";
        calibrate(MID_PERIODS * PERIOD, CALIBRATION_CURRENT, WAIT_PERIODS, mid_charge);
        calibrate(LATE_PERIODS * PERIOD, mid_charge / (LATE_PERIODS * PERIOD), LATE_WAIT_PERIODS,
                  late_charge);

        // Spread stops over the whole range at random phases
        kind = "random";
        repeat (RANDOM_FRAMES) begin
            target = (1.0 + 257.0 * uniform()) * PERIOD;
            run_frame(charge_at(target) / target, WAIT_PERIODS, elapsed);
            if (frames % 50 == 0)
                $display("  frame %0d: %0d checks, %0d failures", frames, checks, failures);
        end

        // Saturate with no trip at all
        kind = "dark";
        repeat (DARK_FRAMES) begin
            run_frame(0.0, WAIT_PERIODS, elapsed);
            check(elapsed < 0.0, $sformatf("dark frame tripped at %.3f periods", elapsed / PERIOD));
        end

        // Saturate before a late trip
        kind = "late";
        repeat (LATE_FRAMES) begin
            target = (270.0 + 130.0 * uniform()) * PERIOD;
            run_frame(charge_at(target) / target, LATE_WAIT_PERIODS, elapsed);
            check(elapsed > (FULL + 0.5) * PERIOD,
                  $sformatf("late frame tripped at %.3f periods, not after the last count",
                            elapsed / PERIOD));
        end
        $display("  frame %0d: %0d checks, %0d failures", frames, checks, failures);

        // Put stop a few ps either side of chosen sampling edges
        kind = "edge";
        foreach (EDGES[i]) begin
            target = (EDGES[i] + 0.5) * PERIOD;
            current = charge_at(target) / target;
            for (int offset = -EDGE_OFFSETS_PS; offset <= EDGE_OFFSETS_PS; offset++)
                aim(target + offset * STEP, current);
        end

        $display("frames %0d, edge frames %0d, stops tied with a sampling edge %0d",
                 frames, edge_frames, tie_frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic bench done");
        $finish;
    end

endmodule
