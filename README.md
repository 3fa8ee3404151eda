# balpix

balpix is a digital pixel for an IHP SG13G2 imaging chip. The photodiode is reset to about 2.4 V and then discharged by its photocurrent. A two-stage current-biased inverter comparator watches the node, and when it falls below the trip point a 3.3 V latch powers the comparator down and stops an 8-bit counter that has counted a 10 MHz clock since reset opened. Bright pixels give small codes:

    n = (V_PD0 - Vtrip) C_D fclk / I_D

The comparator is the simplified design of the published 0.35 um digital pixel, kept for its area. Its trip point, set by thresholds and bias current, is trimmed per pixel through the stage-1 bias current by a 5-bit binary-weighted PMOS mirror, which holds the pixel-to-pixel spread of the trip point to about 1 mV sigma. The analog path uses sg13_hv devices at 3.3 V and the counter is sg13g2_stdcell logic at 1.2 V. The core (reset device, comparator, trim mirror and latch) is drawn in Magic and every analog figure below is simulated on its extraction.

```
            vdda                                                  vddd
             |                                                      |
 rst ---> pd_reset, stop_latch                                      |
             |                                                      |
 I_D, C_D == pd ---> comparator --out--> stop_latch --done--> level_shifter --stop--> counter ---> q[7:0]
 (bench)             ^  ^   ^  x1          |  pdn                                     ^   ^
                     |  |   +--------------+-> power-down                            clk rst_n
 iref, trim[4:0] --> bias_mirror (base + 1, 2, 4, 8, 16 units, cascode onto x1)
```

## Results

Every figure comes from the clean-clone CI run of commit 8cb0f8e (`signoff run` on each configuration in signoff/), unless the row names another run. The run (make test 1625 s) ended SIGNOFF PASS for every configuration but the column's, which ended SIGNOFF OPEN with only its held-vbp step row, on signoff/pending, missed. The last clean-clone run, of commit a51ba16 (make test 1887 s), gave the same figures in the balpix, column and compensation configurations and the same sign-off results. The core is simulated as its flat Magic extraction, wires included. The level shifter is a schematic, and the counter runs through d_cosim (conversion) or as its sg13g2 gate netlist on the kit's transistors (power and idle). signoff words such runs "on the schematic" because the level shifter is one.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Conversion error, three photocurrents, trim codes 0 and 31 | 2 LSB at tt, 3 LSB at every corner | 1.10 LSB | 1.56 LSB | 0.64 LSB | extracted core | met |
| Trip-point sigma after trim, 30 samples | 3 mV (stretch 1.5 mV) | 0.74 mV | 0.74 mV | 0.92 mV | extracted core | met |
| Trip-point sigma before trim, 30 samples | printed | 3.91 mV | 3.89 mV | 3.93 mV | extracted core | printed |
| Comparator DC gain, least over 32 codes | at least 1000 V/V | 6047 V/V | 6891 V/V | 4594 V/V | extracted core | met |
| Trip-point shift with the 3.3 V supply, code 16 | 40 mV/V | 1.0 mV/V | 1.4 mV/V | 0.8 mV/V | extracted core | met |
| Mean power, mid-scale conversion | 25 uW at tt | 8.74 uW (7.15 analog, 1.59 logic), code 133 | | | extracted core, gate-level counter | met |
| Current after the trip, clock running | 0.5 uA at ff_hot | | | 0.358 uA (0.0005 vdda, 0.3574 vddd), code 255 | extracted core, gate-level counter | met |
| Model against transistors, mid-scale code | 2 LSB | 0 LSB (129, 129) | 0 LSB (129, 129) | 1 LSB (128, 129) | model against extracted core | met |
| Model best-fit INL, 32 photocurrents, codes 16 to 250 | 1 LSB | 0.71 LSB | 0.74 LSB | 0.82 LSB | model | met |
| Mid-scale code sigma, 30 samples (stretch) | 1 LSB at tt (target 0.7 LSB) | 0.54 LSB | | | model fed each sample's reset level and trimmed trip point | stretch, met |
| V_PD0 sigma of the same samples (stretch) | target 7 mV | 7.08 mV | | | extracted core | stretch, missed |
| Temporal noise, code sigma at codes 24, 128 and 232 (estimate from .noise) | printed | 0.030, 0.160, 0.289 LSB | 0.035, 0.188, 0.340 LSB | 0.026, 0.140, 0.254 LSB | .noise of the extracted core, kT/2C and shot noise | printed |
| Image lag at code 128, lit frame after a bright and after a dark one, 1.2 us reset, with the bench photodiode, whose leakage pulls a dark pixel down between resets | target 1 LSB | 0.00 LSB | 0.53 LSB | 0.00 LSB | extracted core, `make lag` (doc/lag_results.rst) | met with the bench photodiode only |
| Counter bench around the model | 0 failures | 0 of 3617 checks | | | model and counter RTL in Verilator | met |
| Reset test, unknown outputs | 0 bits | 0 (RTL and gate netlist) | | | Icarus | met |
| Routed counter: violations, setup and hold slack at the slow and fast Liberty corners, 5 % derate | 0, not negative | 0, 46.67 ns, 0.0105 ns | | | stock OpenROAD flow, routed with parasitics | met |

Each drawn block passes DRC (the kit's KLayout deck), LVS and extraction in its own configuration (signoff/CELL.toml, run by CI), with one row on the block alone, simulated on the block's extraction:

| Cell | Area | Wiring | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| pd_reset | 11.2 um2 | 1.1 fF | V_PD0 after a 1.2 us reset at 8 nA | at least 2.0 V | 2.430 V | 2.064 V | 2.806 V |
| comparator | 197.8 um2 | 17.4 fF | DC gain, bench bias of 1.6 uA | at least 1000 V/V | 6549 | 7287 | 5261 |
| bias_mirror | 1365.2 um2 | 166.0 fF | least step of the output current between codes | at least 18 nA | 35.98 nA | 35.75 nA | 36.12 nA |
| stop_latch | 69.6 um2 | 11.8 fF | delay from set_n to done | at most 20 ns | 2.37 ns | 3.48 ns | 1.24 ns |
| core | 2385.1 um2 (53.67 x 44.44 um) | 207.2 fF | trim range, code 31 less code 0 | at least 60 mV | 75.1 mV | 70.1 mV | 82.8 mV |

doc/core_layout.png is a plot of the drawn core (`make layout-png`).

Other figures of the CI runs, all on the extracted core:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Vtrip over the trim range | 729 to 804 mV | 804 to 874 mV | 640 to 723 mV |
| Trim step at code 0, at code 16 | 3.0, 2.3 mV | 2.8, 2.2 mV | 3.4, 2.6 mV |
| Delay from the Vtrip crossing to done, code 232, trim code 0 and 31 | 89, 61 ns | 104, 74 ns | 69, 41 ns |
| Bias recovery after the opening of reset, trim code 0 and 31 | 0, 0 ns (recovered inside the 1.2 us reset) | 0, 0 ns | 0, 0 ns |
| C_D, trim code 0 | 64.3 fF | 63.5 fF | 65.1 fF |

The conversion bench splits each run's error into rounding, delay and reading parts. The worst run at every corner is code 232 at trim code 0, where the comparator's delay adds 0.7 to 1.0 LSB, and the design notes itemize it (Conversion error budget).

The conversion bench reads each run's own V_PD0, Vtrip and C_D at its corner. I_D is the whole current that discharges pd: the photocurrent plus the dark current of the bench photodiode (the kit's 8 x 8 um dantenna leaks about 119 pA at 27 C and 440 pA at 85 C), which the bench measures against pd's voltage and averages along each run. Against the photocurrent alone the error is much larger (error_photocurrent_lsb). The pixel has no dark-current compensation; the column's compensation is in section Dark-current compensation.

The blocks' shortest benches were also run at the crossings of the ranges (doc/crossings.rst), and a stop stepped across the synchronizer's sampling edge gives only n or n + 1 (doc/stop_edge.rst).

## Running it

On a fresh machine with the IHP SG13G2 kit in `$PDK_ROOT` (default /opt/pdk):

    make run     # Python environment, counter views, layouts, one whole-pixel conversion at typical
    make test    # unit tests, then signoff run on every configuration in signoff/

`make run` prints each code with its formula value, V_PD0 and delay. `make test` is what CI runs (.ci/run). It runs the pixel's and the column's configurations side by side and the drawn blocks' one after another, and its last run on a clean clone (commit a51ba16) took 31.5 minutes (1887 s) on 8 cores, over the 30 minutes it should keep (section Open items), and ended SIGNOFF PASS for every configuration but the column's (SIGNOFF OPEN, section Open items). Longer runs, outside CI, record their results in doc/:

| Target | Result | Time on 2 cores |
|---|---|---|
| `make linearity` | doc/linearity_results.rst, 32 photocurrents on the extracted core at tt | 32 minutes |
| `make lag` | doc/lag_results.rst, a lit frame after a dark and a bright one, and a dark frame after each, at reset lengths of 200 to 1500 ns, every corner | 12 minutes on 8 cores |
| `make trim-steps` | doc/trim_steps_results.rst, the trip point at every trim code, every corner | 3 minutes |
| `make model-curve` | doc/model_results.rst, the model's 32 frames at every corner | 8 minutes |
| `make crossings` | doc/crossings.rst, each block's shortest bench at eight crossings of the ranges | |
| `make stop-edge` | doc/stop_edge.rst, stop stepped across the sampling edge | 18 minutes |
| `make flow` | the counter through the stock OpenROAD flow, in build/flow | 1 minute |
| `make logic-bench` | the counter bench around the model, in build/logic_bench | 15 s |
| `make plots` | the datasheet's plots from doc/data (installs matplotlib into .venv) | |

The datasheet is doc/datasheet.rst, and the trim procedure doc/trim.rst.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, Verilator (through ngspice's vlnggen) for the counter in d_cosim and for the model, Icarus Verilog for the reset test, Yosys for the counter's gate netlist, OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) for the counter's flow, Magic for the layouts, Netgen and KLayout for LVS and DRC, Python 3 with numpy, scipy and pytest (installed into .venv by make), and `signoff`, the sign-off command, which checks every drawn cell and runs every bench at every corner against the specification's locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Blocks

| Block | Files | Ports |
|---|---|---|
| pd_reset | circuits/pd_reset.sp, layout/pd_reset.tcl | pd rst vdda vss |
| comparator | circuits/comparator.sp, layout/comparator.tcl | vin x1 vbp vcp pdn out vdda vss |
| bias_mirror | circuits/bias_mirror.sp, layout/bias_mirror.tcl | iref trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss |
| stop_latch | circuits/stop_latch.sp, layout/stop_latch.tcl | set_n rst done pdn vdda vss |
| core | circuits/core.sp, layout/core.tcl | pd rst_pd rst_latch iref trim4 trim3 trim2 trim1 trim0 done vdda vss |
| level_shifter | circuits/level_shifter.sp | done stop vdda vddd vss |
| counter | rtl/counter.sv | clk rst_n stop q[7:0] |
| pixel | circuits/pixel.sp | vdda vddd vss pd rst rst_n clk iref trim4..trim0 q0..q7 done |
| trim_mirror | circuits/trim_mirror.sp, layout/bias_mirror.tcl (CELL=trim_mirror) | vbpc vcpc smp trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss |
| column_bias | circuits/column_bias.sp, layout/column_bias.tcl | iref csmp vbpc vcpc vdda vss |
| core_col | circuits/core_col.sp, layout/core.tcl (CELL=core_col) | pd rst_pd rst_latch smp vbpc vcpc vdk vddk trim4..trim0 done vdda vss |
| pixel_col | circuits/pixel_col.sp | vdda vddd vss pd rst rst_n clk vbpc vcpc vdk vddk trim4..trim0 q0..q7 done |
| dark_source | circuits/dark_source.sp, layout/dark_source.tcl | pd vdk vddk |
| dark_ref | circuits/dark_ref.sp (schematic, not drawn) | vdk vddk vdda vss |

core brings the reset device's gate (rst_pd) and the latch's reset (rst_latch) out apart, and pixel joins them as rst, so that a DC bench can hold the latch cleared with the reset device off. core labels its inner nets x1, vbp, vcp, out and pdn, which the benches probe. The bias_mirror draws every 0.6/4 um unit (14 reference, 30 base, 1, 2, 4, 8 and 16 trim) in one common-centroid array of five rows with a dummy at each end of every row, each group mirrored about both axes. The layouts are built by `make layout` into build/layout from the kit's Magic device generators. circuits/pixel.sp keeps wire estimates only outside the core (done, stop, clk).

The counter is an 8-stage ripple counter of sg13g2_dfrbp_1, stage 0 clocked through sg13g2_and2_1 by clk AND NOT hold. hold comes from a ninth flip-flop, clocked through sg13g2_nor2_1 by NOR(clk, hold), which samples stop OR full on the falling clock edge and shuts its own clock once set. full is the AND of the eight bits, so the count saturates at 255. The gate netlist has 15 cells. It is simulated through d_cosim with Verilator (circuits/counter_cosim.sp) in the conversion bench, and as its gate netlist (build/counter_gates.sp, written by Yosys at build time) in the power and idle benches.

## Operation

rst high for 1.2 us pulls pd up through the soft-reset NMOS, clears the reset-dominant latch and holds the counter through rst_n. Reset opens on a rising clock edge and rst_n rises on the next falling edge, so the opening edge is not counted. When pd falls below Vtrip, x1 rises, out falls and sets the latch. done goes high, the level shifter raises stop at 1.2 V, and the synchronizer sets hold on the next falling clock edge, which stops stage 0 before the next rising edge. The code is the number of rising edges between the opening and that falling edge, which is the time to the trip rounded to the nearest count. A stop that lands on a sampling edge gives n or n + 1.

In power-down (pdn high) x1 is clamped to vss, out to vdda, vbp is pulled to vdda and the reference branch is opened in series, so the comparator and iref draw nothing. The bias recovers within about 0.7 us after the opening of reset at the slowest trim code, before the earliest trip at code 16 (1.6 us).

The trim code is static. Code 16 sits mid-range, each code adds about 36 nA to the 1.08 uA base, and the trip point rises by about 3 mV per code at code 0 and 2.3 mV at code 16, over 75 mV in all at tt. The trim bench finds each sample's nearest code at typical by binary search, holds it and measures at its own corner. The target is the mismatch-free trip point at code 16 at typical.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| conversion | benches/conversion.py, six frames side by side | error_lsb, each run's code, formula value, error parts, V_PD0, I_D, delay to done, stop in reset and after done, bias recovery, run times |
| trim | benches/trim.py, one mismatch sample a run | vtrip_untrimmed_mv, vtrip_trimmed_mv, code, source current at the trip |
| gain | benches/gain.sp | gain_min over 32 codes, trim steps, done_max, source current at the trip |
| psr | benches/psr.sp | vtrip_shift_mv_per_v, source current at the trip |
| power | benches/power.sp, at tt | conversion_power_uw with analog and logic apart, power_code |
| idle | benches/idle.sp, at ff_hot | idle_current_ua with each supply apart, idle_code |
| model | benches/model.py | mid_code_error_lsb, inl_lsb, the fitted figures, both mid-scale codes |
| spread | benches/spread.py, one mismatch sample a run at tt | mid_code (before rounding), mid_code_rounded, the sample's trim code, V_PD0 (vpd0_sample_mv) and trip point |
| noise | benches/noise.py | an estimate from .noise: comparator input noise, kT/2C reset noise, shot noise, code sigma at codes 24, 128 and 232 |
| logic_bench | benches/logic_bench.py and logic_bench.sv, no corners | failures, checks |
| logic_reset | benches/logic_reset.py and logic_reset_tb.sv, no corners | unknown_outputs (RTL and gate netlist), checks |
| logic_flow | benches/logic_flow.py, flow/, no corners | violations, setup_slack_ns, hold_slack_ns, gating slack, unclocked and unconstrained endpoints, cells |

Every bench drives its controls through 1 kOhm with 1 ns edges, takes the reference current from an NMOS mirror with real compliance, and loads each block with the next one. The DC benches hold rst_latch high and rst_pd low, and stop with an error when a fine sweep holds no crossing. The drawn blocks' own benches are benches/pd_reset_level.sp, comparator_gain.sp, bias_mirror.sp, stop_latch_delay.sp and core_trim_range.sp. The design review and its status are in doc/design_review.rst, and the design failures met so far in doc/design_notes.rst.

Six planted faults, each a patch applied by signoff to a copy, are caught in CI:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/trim_units_swapped.patch | layout: two units of trim bit 3 wired to bit 2 in the array script | bias_mirror's trim_step row |
| tests/faults/cascode_on_vbp.patch | circuit: the output cascode's gate on vbp, in schematic and layout alike, so LVS matches | bias_mirror's trim_step row |
| tests/faults/pixel_trim_reversed.patch | circuit: the pixel's instance of core takes the trim bits in reverse order, which codes 0 and 31 cannot show | model_agreement (the model, built from the blocks, against the whole pixel) |
| tests/faults/pd_reset_long.patch | circuit: the reset device 4.5 um long instead of 0.45 um, which moves the model's V_PD0 against I_D | pd_reset's reset_level row |
| tests/faults/counter_full_seven_bits.patch | logic: the saturation flag on the low seven bits | logic_bench |
| tests/faults/trim_gate_switch_on_vbp.patch | circuit: trim bit 4 of trim_mirror keeps a gate switch on the held vbp, in schematic and layout alike | the column's droop row, and trim_mirror's held_vbp_leak row |

The model bench wires core, level shifter and counter itself, as pixel does, so that a slip in pixel's own wiring shows as a difference between the model and the whole pixel. A slip inside a block moves the model and the transistors together, so the model rows cannot catch it: with the long reset device the model follows V_PD0 to 2.19 V at tt and agrees within 0 LSB, and the reset_level row catches it instead.

## Column mode

Column mode shares one pair of bias lines, vbpc and vcpc, across a column of 64 pixels. column_bias at the column's foot takes a 1 uA reference into an NMOS mirror: two keep-alive units pull 2 uA from the lines at all times, and 15 more join them while csmp, the column's own sample, is high. The 17 uA flows through a diode of 448 fingers of the pixel's 0.6/4 um unit (the per-pixel branch's current density) and a cascode diode 32 times the pixel's, with 5 pF of MOS capacitance on vcpc. The lines are therefore always driven, at their sampling level while csmp is high and 115 to 152 mV (vbpc) and 302 to 389 mV (vcpc) nearer vdda between samples.

Each pixel's core_col carries trim_mirror in place of bias_mirror: the same base and trim units with every unit gate on the held vbp, the trim bits selecting their units by switches in the drains, and hold switches from the lines closed by smp AND NOT pdn. pixel_col ties smp to rst. The vbp switch is a 0.6/0.4 um PMOS with a 0.3/0.4 um dummy on the held side, which turns on after the switch has opened, and a 0.3/0.4 um dummy on the line gated by smp, which takes the line side's charge first. The vcp switch is a 0.6/0.45 um NMOS with its dummy on a third, later phase. In power-down trim_mirror pulls the held cascode gate up to pdn, which is at vdda only in power-down, so in operation the pull-up sees its gate 1.6 V above both ends and leaks only through its junction. The held vbp is left alone. The column lines run on Metal3 and Metal4 above the cell's other wiring.

| Column timing | Value |
|---|---|
| rst (smp) high, each frame | 1.2 us, as the pixel |
| csmp rises | 400 ns (four clock periods) before rst |
| csmp falls | 100 ns (one clock period) after rst falls, once every hold switch is open |
| First reset after power-up or a pause | at least 3.5 us, or discard the first frame (the lines settle within 0.5 mV in 2.91 us at worst from held nodes at vdda) |

The rail vdda enters each column at both ends. The column bench carries Metal2 of 2 um width with a temperature coefficient of 0.29 %/K (1.57 Ohm a pixel pitch at 27 C, 102 Ohm end to end) and draws three whole pixels at the middle of the column, where the drop is largest, with the other 61 pixels in four load groups of transistors. The largest rail resistance allowed is the one that keeps the middle's drop during the sample within 2 mV at every corner, given in the datasheet.

The column's rows are in signoff/column.toml, which CI runs with the other configurations. Its benches are benches/column.py (the column of 64 pixels, its DC trip sweeps, held trip ramps after a sample, C_D and two scenes of frames), column_droop.sp, column_trim.py (a pixel at the middle of the column with the other 63 as load groups and column_bias from its schematic, one mismatch sample a run), column_power.sp and column_idle.sp (pixel_col with the counter's gate netlist, run by benches/column_supply.py). The column bench and its supply decks simulate the drawn cells with their identical parallel fingers joined, and the column bench's counters count a digital 10 MHz clock inside their d_cosim model, while the pixel's own benches sense a clock line. The drawn cells' own benches are trim_mirror_step.sp, trim_mirror_leak.sp, core_col_trim_range.sp, column_bias_settle.sp and column_bias_edge.sp. Figures from the clean-clone CI run named in Results, core_col and column_bias extracted:

| Column row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion error of the drawn pixels (codes 1, 15 and about 240) | 2 LSB at tt, 3 LSB at every corner | 1.16 LSB | 1.38 LSB | 0.69 LSB | met |
| Settling of the held vbp when the second frame's reset opens | 0.5 mV | 0.12 mV | 0.11 mV | 0.11 mV | met |
| Held vbp 200 ns after rst falls less the line before | 1 mV | 1.18 mV | 0.74 mV | 1.87 mV | missed at tt and ff_hot, pending |
| Held trip less sampling trip, same slow ramp (stretch) | 2 mV | 0.64 mV | 1.11 mV | 0.57 mV | met |
| vdda drop at the middle of the column when the sample ends | 2 mV | 1.50 mV | 1.48 mV | 1.48 mV | met |
| Crosstalk, dim pixel's trip with bright against dark neighbours | 0.5 mV | 0.012 mV | 0.012 mV | 0.012 mV | met |
| Held vbp droop over a 25.5 us hold, codes 0 and 31 | 0.3 mV at ff_hot | 0.15 mV | 0.12 mV | 0.24 mV | met |
| Held vcp drift over the same hold | 20 mV | 2.3 mV | 1.9 mV | 2.8 mV | met |
| Trip-point sigma after trim, a pixel at the middle, 30 samples, codes found at tt on the held trip | 3 mV (stretch 1.5 mV) | 0.71 mV | 0.78 mV | 0.94 mV | met |
| Trip-point sigma at code 16, same samples | printed | 5.18 mV | 5.19 mV | 5.20 mV | printed |
| Mean power a pixel, mid-scale conversion, with 1/64 of the column | 25 uW at tt (stretch 7.5 uW) | 7.75 uW | | | met, stretch missed |
| The column's share of that power, reference included | 0.5 uW at tt | 0.21 uW | | | met |
| Current a pixel after the trip, with 1/64 of the column's hold current | 0.5 uA at ff_hot (stretch 0.35 uA) | | | 0.407 uA (code 255) | met, stretch missed |
| core_col area (stretch) | 2000 um2 | 1980.5 um2 | | | met |

The planted fault trim_gate_switch_on_vbp fails the droop row. The column bench also prints the column's share of the power from its own frames (0.20 uW at tt), the sampling and held trips of each drawn pixel, and each frame's figures. The drawn pixels' held trips, which the formula uses, lie 733.7, 810.9 and 777.6 mV at tt for trim codes 0, 31 and 16.

The held vbp step misses its 1 mV at tt and ff_hot after four recorded attempts (doc/design_notes.rst). The held vbp lands 1.5 to 2.4 mV above the line as its switch opens and then moves with the comparator's own nodes; the held trip, which the conversion and the trim use, stays within 1.1 mV of the sampling trip.

Each drawn column cell passes DRC, LVS and extraction in its own configuration:

| Cell | Area | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| trim_mirror | 1342.9 um2 (37.70 x 35.62 um) | least step of the output current between codes | at least 18 nA | 35.97 nA | 35.74 nA | 36.11 nA |
| trim_mirror | | held vcp leak, hold switches open, lines stepped down | at most 1 pA at ff_hot | | | 0.029 pA |
| trim_mirror | | held vbp leak, same | at most 5 pA at ff_hot | | | 1.63 pA |
| core_col | 1980.5 um2 (55.60 x 35.62 um) | trim range, code 31 less code 0 | at least 60 mV | 75.10 mV | 70.11 mV | 82.84 mV |
| column_bias | 6563 um2 (83.2 x 78.9 um), 103 um2 a pixel | line settling from held nodes and lines at vdda | at most 5 us | 2.88 us | 2.91 us | 2.89 us |

The held vbp leak on the extraction is pessimistic: Magic gives the shorted dummy on vbp the diffusion of the whole net, while the schematic leaks 0.10 pA. column_bias's edge bench also prints the line kick when 64 pixels' switches open (0.15, 1.20 and 1.75 mV at 20 ns, a stretch row of 0.5 mV met only at tt).

The column's rail must stay under 130 Ohm end to end (fed at both ends) for the 2 mV drop: the bench's 2 um Metal2 rail measures 102, 103 and 99 Ohm at tt, ss_cold and ff_hot, and the middle's drop scales with it.

## Dark-current compensation

The bench photodiode's leakage (the kit's dantenna, 32 pA at -20 C, 128 pA at 27 C and 469 pA at 85 C at 1.6 V) adds about 10 % to a code-232 pixel's discharge at ff_hot. Compensation is a column mode of its own: dark_ref at the column's foot holds a shielded reference photodiode at vdda / 2 with a PMOS on vddk, and sets that PMOS's gate vdk, and every pixel's dark_source, a matched PMOS from vddk into pd, copies its current. vdk and vddk are the column's third and fourth lines, and vddk carries only picoamps, so the far pixels' sources do not follow the column's vdda drop. With vdk at vddk the sources are off, which is how every column bench runs them so far.

dark_source (2/6 um, 27.9 um2 drawn with its n-well) is drawn and sits in core_col's free corner, with vdk and vddk on Metal4 across the cell; core_col grew to 1980.5 um2. dark_ref is a schematic (circuits/dark_ref.sp): a tap of rhigh resistors 1.5 % under vdda / 2, an NMOS pair with a gain of 13 to 34 that drives vdk through a PMOS follower, a cascode that caps the reference PMOS's start-up current, a 10 pF MOS capacitor on the cathode for the dominant pole and a 1.8 pF MIM capacitor from vdk to vddk. Its rows are in signoff/compensation.toml and dark_source's in signoff/dark_source.toml, which CI runs with the others. Figures of the clean-clone CI run named in Results:

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Cathode against vdda / 2, 64 dark sources on vdk | 50 mV | -29.2 mV | -31.1 mV | -19.2 mV | schematic |
| Loop phase margin, opened at vdk | at least 45 deg | 87.4 deg | 88.0 deg | 86.0 deg | schematic |
| Start-up from a supply ramp, cathode within 5 mV | 20 ms | 4.60 ms | 13.2 ms | 2.17 ms | schematic |
| dark_ref's current with its tap | 1 uA | 0.47 uA | 0.35 uA | 0.68 uA | schematic |
| One dark_source device's copy against a pixel diode's leakage at vdda / 2 | 0.9 to 1.0 | 0.941 | 0.937 | 0.949 | schematic |
| dark_source current change over pd from 0.8 to 2.4 V | 4 % | 0.30 % | 0.38 % | 0.51 % | extracted |
| dark_source current spread, 30 samples at about 470 pA | 0.04 of the mean | | | 0.027 | extracted |
| dark_source area | 30 um2 | 27.9 um2 | | | drawn |
| Net dark current of a dark pixel at vdda / 2, leakage less source | 0 to 0.10 of the leakage | 0.059 | 0.063 | 0.051 | extracted core_col, dark_ref schematic |
| The same over pd from 0.8 to 2.4 V, least and greatest (printed) | | -0.848, 0.477 | -0.802, 0.577 | -0.859, 0.363 | extracted core_col |
| Code spread at code 232 from dark_ref's and the pixel's mismatch, 30 samples | 1 LSB | | | 0.75 LSB | extracted core_col, dark_ref schematic |

dark_ref's supplying PMOS is 2.1/6 um against dark_source's 2/6 um, so each pixel copies 0.94 to 0.95 of the reference. Over 30 mismatch samples at ff_hot, 3 dark pixels are still overcompensated at vdda / 2 (net current down to -0.021 of the leakage) and one sits at 0.110, because dark_ref's offset and the sources' spread are as wide as the 0 to 0.10 window. That is open in signoff/pending, with the column bench with compensation on and the lag sweep with compensation, which are not built yet. The planted fault dark_ref_supply_unmatched (the reference's PMOS half as long as the pixels') fails the copy-ratio row.

## Open items

signoff/pending, which CI prints, holds one row that signoff judges: the column's held vbp step, missed at tt and ff_hot after four recorded attempts (section Column mode). Its other entries are the compensation's: the overcompensation of some dark pixels under mismatch at ff_hot after two recorded attempts, and the column bench with compensation on and the lag sweep with compensation, which are not built yet (section Dark-current compensation). The V_PD0 spread of the widened reset device is 7.08 mV sigma over 30 samples at tt against the 7 mV target (a stretch row, printed), while the mid-scale code spread it sets is 0.54 LSB against 1 LSB.

The last CI run, of a51ba16, took 31.5 minutes on 8 cores with twelve configurations, over the 30 minutes that CI should keep. The run of 8cb0f8e, with the same benches, took 27.1 minutes. The pixel's configuration sets the time, because its spec rows (1560 s in the last run) follow the unit tests and run beside the column's at four jobs each, while the other configurations run one after another at two jobs beside them. In the run of 8cb0f8e, under its load, the column bench took 5.1, 9.8 and 2.5 minutes at tt, ss_cold and ff_hot, and the column's power and idle decks 14.0 and 15.2 minutes, over the 10 minutes a corner that the column's benches should keep. On a core of their own the two decks take 7.4 and 7.8 minutes and the column bench at ss_cold 5.4 minutes; most of their time goes into the counter's gate netlist at every clock edge.
