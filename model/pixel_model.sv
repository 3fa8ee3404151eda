// balpix pixel model

`timescale 1ns / 1ps

module pixel_model (
    input  logic       clk,
    input  logic       rst,
    input  logic       rst_n,
    input  real        photocurrent,
    output logic       stop,
    output logic [7:0] q,
    output real        v_pd,
    output real        v_pd0,
    output real        crossing_time,
    output real        trip_time
);

    localparam real STEP_NS = 0.5;
    localparam real NANOAMP = 1e-9;
    localparam real SLOPE_UNIT = 1e6;

    // Block figures at the run's corner
    real reset_level;
    real reset_slope;
    real reset_current;
    real leak_current;
    real leak_voltage;
    real vtrip;
    real c_d;
    real delay_fixed;
    real delay_scale;
    real delay_power;

    real opened;
    real crossing;
    real delay;
    real v_next;
    int  frame;
    logic tripped;

    // Read every figure, none has a default
    function automatic real figure(input string name);
        real value;
        if ($value$plusargs({name, "=%f"}, value) == 0)
            $fatal(1, "pixel_model: missing +%s", name);
        return value;
    endfunction

    initial begin
        reset_level   = figure("reset_level");
        reset_slope   = figure("reset_slope");
        reset_current = figure("reset_current");
        leak_current  = figure("leak_current");
        leak_voltage  = figure("leak_voltage");
        vtrip         = figure("vtrip");
        c_d           = figure("c_d");
        delay_fixed   = figure("delay_fixed");
        delay_scale   = figure("delay_scale");
        delay_power   = figure("delay_power");
        if (c_d <= 0.0 || leak_voltage <= 0.0 || reset_current <= 0.0)
            $fatal(1, "pixel_model: c_d, leak_voltage and reset_current must be positive");
    end

    // Soft reset: the reset device ends in weak inversion carrying I_D and its own charging current
    function automatic real reset_voltage(input real current);
        return reset_level - reset_slope * $ln((current + reset_current) / NANOAMP);
    endfunction

    // Junction leakage against pd's voltage
    function automatic real leakage(input real voltage);
        return leak_current * $exp(voltage / leak_voltage);
    endfunction

    // Comparator and latch delay from the Vtrip crossing to stop, against pd's slope
    function automatic real trip_delay(input real slope);
        return delay_fixed + delay_scale * (slope / SLOPE_UNIT) ** (-delay_power);
    endfunction

    // Hold pd at its reset level, then discharge it by I_D
    initial begin
        v_pd = 0.0;
        v_pd0 = 0.0;
        crossing_time = 0.0;
        trip_time = 0.0;
        tripped = 1'b0;
        frame = 0;
        forever begin
            #(STEP_NS);
            if (rst) begin
                v_pd = reset_voltage(photocurrent);
                tripped = 1'b0;
            end else begin
                v_next = v_pd - (photocurrent + leakage(v_pd)) * STEP_NS * 1e-9 / c_d;
                if (!tripped && v_next < vtrip) begin
                    crossing = $realtime - STEP_NS + STEP_NS * (v_pd - vtrip) / (v_pd - v_next);
                    delay = trip_delay((photocurrent + leakage(vtrip)) / c_d);
                    crossing_time = (crossing - opened) * 1e-9;
                    trip_time = crossing_time + delay;
                    tripped = 1'b1;

                    // Set stop once the delay has passed, unless reset has come first,
                    // as the latch is reset-dominant
                    fork
                        begin
                            automatic int trip_frame = frame;
                            #(opened + trip_time * 1e9 - $realtime);
                            if (!rst && trip_frame == frame)
                                stop = 1'b1;
                        end
                    join_none
                end
                v_pd = v_next > 0.0 ? v_next : 0.0;
            end
        end
    end

    // Mark the opening of each frame
    always @(negedge rst) begin
        frame = frame + 1;
        opened = $realtime;
        v_pd0 = v_pd;
    end

    always @(posedge rst)
        stop = 1'b0;

    initial stop = 1'b0;

    counter counter (
        .clk  (clk),
        .rst_n(rst_n),
        .stop (stop),
        .q    (q)
    );

endmodule
