# Counter timing constraints

current_design counter

set clk_period 100.0
set ripple_stages 8

# Count clock, high for the first half of each period
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Stage-0 clock, declared combinational at stage 0's clock pin. Its latency is
# then traced from clk through the AND gate only, never back through the
# synchronizer that drives the enable. Declared at the gate's output instead,
# it would stop OpenSTA from inferring the gate's clock-gating check.
create_generated_clock -name gated_clk -combinational -source [get_ports clk] \
    [get_pins stage0/CLK]

# Ripple stages. Each stage's Q_N clocks the next stage, so it is declared as a
# clock at half the rate of the stage's own clock. Without these, stages 1 to 7
# and q[7:1] would be unclocked and their checks silently skipped.
proc stage_name {index} {
    if {$index == 0} {
        return stage0
    }
    return [format {ripple\[%d\].stage} $index]
}

set master gated_clk
for {set index 0} {$index < $ripple_stages - 1} {incr index} {
    set stage [stage_name $index]
    create_generated_clock -name count$index -divide_by 2 -master_clock $master \
        -source [get_pins $stage/CLK] [get_pins $stage/Q_N]
    set master count$index
}
set_clock_uncertainty 0.1 [get_clocks {gated_clk count*}]

# The synchronizer's own gate. hold ends the gate's pulse only after the
# flip-flop has switched on that pulse, so the clock-gating check on sync_gate
# is not meaningful and is disabled. OpenSTA also breaks the loop through the
# flip-flop at sync_gate/B and infers no check there. The stage-0 AND gate
# keeps its gating check.
set_disable_inferred_clock_gating [get_cells sync_gate]

# Every input has 1 ns edges, as in the benches
set_input_transition 1.0 [all_inputs]

# stop comes from the analog latch through the level shifter and is
# asynchronous. The synchronizer samples it on the falling edge and has half a
# period to resolve, and a stop at any phase gives n or n + 1, so no path from
# stop is timed.
set_input_delay 0 -clock clk [get_ports stop]
set_false_path -from [get_ports stop]

# rst_n is an asynchronous reset that rises on the falling clk edge, 0 to 2 ns
# after it, and its recovery and removal are timed against every stage clock.
# The release lands on the synchronizer's sampling edge. That is safe because
# D is low then (stop falls inside reset and the count is zero), and the
# removal check there is kept anyway.
set_input_delay -max 2.0 -clock clk -clock_fall [get_ports rst_n]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports rst_n]

# q is read after the frame, once the counter has stopped, so its budget is
# loose. It only keeps the ripple paths timed: every bit must settle within
# half a period of the edge that moves it.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [get_ports q*]
set_output_delay -min 0 -clock clk [get_ports q*]
set_load 0.01 [get_ports q*]
