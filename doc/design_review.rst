Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and the change to a ripple counter and a drawn
core was reviewed again by one reviewer who also saw the first-cut circuits.
Each finding below came with a failing case, worked by hand for all but M6,
which came with a run of the whole pixel, and each but M6 has the test or run
that now covers it. Status is that of the runs at the corners tt, ss_cold and
ff_hot, with the core extracted from its layout.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The soft reset ends in weak inversion, so V_PD0 falls by tens of mV as
       I_D rises. One V_PD0 read before the photocurrents are picked puts code
       232 off by 2 to 4 LSB.
     - high
     - Every conversion run reads its own V_PD0 just after rst has fallen.
       Reset is 200 ns and each run is the second of two frames.
     - conversion bench at every corner; unit test
       ``test_each_run_uses_own_reset_level`` (three runs 30 mV apart);
       model_inl when the model exists.
     - covered, model open
   * - R2
     - At code 232 the comparator delay reaches 2 to 3 LSB when x1 carries the
       trim array's drains and the input's Miller charge.
     - high
     - PMOS cascode between the trim array and x1, cascoded stage-2 load.
     - conversion bench prints the delay from the Vtrip crossing to done for
       every run, at trim codes 0 and 31.
     - covered
   * - R3
     - A set-dominant latch stays set through the power-down clamp, so every
       later frame reads 0.
     - high
     - out is clamped to vdda in power-down, the latch is reset-dominant and
       pdn comes from its second node through a buffer.
     - conversion bench: supply ramp with the latch in its power-up state, two
       frames, bias recovery printed.
     - covered
   * - R4
     - With x1 clamped to vdda the powered-down input device draws about
       2.5 uA at ff_hot.
     - high
     - x1 is clamped to vss, vbp pulled to vdda, the reference branch opened
       in series.
     - idle bench: idle current at ff_hot with the code-250 photocurrent,
       each supply apart.
     - covered
   * - R5
     - An hv inverter followed by a buffer inverts done, so the clock gate is
       shut from the start.
     - high
     - The hv inverter on vddd is followed by sg13g2_inv_1.
     - conversion bench prints stop during reset and 20 ns after done.
     - covered
   * - R6
     - A stop inside the clock gate's aperture half-updates a binary counter.
     - high
     - Replaced by the ripple counter and its synchronizer (F0, F4). The Gray
       count behind sg13g2_lgcp_1 is gone.
     - ``make stop-edge`` on the gate netlist (doc/stop_edge.rst); the
       logic bench with stop at random phases when it exists.
     - replaced, see F4
   * - R7
     - 31 steps of at most 3 mV cannot cover plus and minus 45 mV.
     - medium
     - Untrimmed sigma at most 8 mV, range at least plus and minus 30 mV,
       step at most 4.5 mV at code 0 and 3 mV at code 16, nearest-code search.
     - trim bench at every corner; gain bench prints the steps at codes 0
       and 16 and the range; trim_range row of signoff/core.toml.
     - covered
   * - R8
     - The clock gate alone uses half of the idle budget.
     - medium
     - Idle budget of 0.25 uA for the clock gate, 0.15 uA for logic leakage,
       0.05 uA analog, then the ripple counter of F0, which has no clock
       gate left running.
     - power and idle benches print their figures for each supply.
     - covered
   * - R9
     - A DC sweep with the latch as load sets the latch, and gain_min
       measures the snap.
     - medium
     - DC benches hold the latch's reset (rst_latch) high, with the reset
       device's gate (rst_pd) low (F1).
     - gain bench prints done over every sweep, which must stay low
       (done_max).
     - covered

Findings on the first cut and the counter change
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - Drawn as four separate cells, the core's wiring between them (x1, pd,
       vbp, vcp, out, pdn) would exist in no layout and no simulation. A 20 um
       x1 wire adds about 3 fF to a node of about 10 fF, and a swapped vbp and
       vcp would pass every row.
     - high
     - The core is drawn as one cell (layout/core.tcl) that places and wires
       comparator, bias_mirror, stop_latch and pd_reset. Its flat extraction,
       wires included, feeds the conversion, trim, gain and psr benches, and
       circuits/pixel.sp keeps wire estimates only outside the core.
     - signoff/core.toml (DRC, LVS, pex, trim_range); every pixel bench on
       core's extraction; the cascode_on_vbp fault in signoff/bias_mirror.toml.
     - covered
   * - F0
     - The idle current at ff_hot is 0.726 uA against 0.5 uA: 0.39 uA of
       leakage of a 47-cell Gray counter and 0.31 uA from the clock running
       into sg13g2_lgcp_1.
     - high
     - A ripple counter of reset flip-flops behind a static AND gate, whose
       enable comes from the self-gated synchronizer of F4 (15 cells).
     - idle bench at ff_hot (benches/idle.sp), each supply apart, second
       recorded attempt.
     - covered, met (0.314 uA)
   * - F1
     - One reset pin on the drawn core turns the reset device on in every DC
       bench, so pd sits 40 to 100 mV above the source and the fine sweep
       holds no crossing.
     - high
     - core brings rst_pd and rst_latch out apart, and pixel joins them.
     - gain, psr, trim, core_trim_range and the conversion bench's trip
       sweeps print the input source's current at the trip
       (source_current_max_na, source_current_na, vtrip_source_current_na);
       the deck benches stop with an error, and the Python trip search
       raises, when a fine sweep holds no crossing.
     - covered
   * - F2
     - The static gate fails the flow's clock-gating and hold checks, and the
       ripple stages are unclocked, so the slack rows prove nothing about
       them.
     - high
     - The synchronizer changes hold only while clk is low. The flow's
       constraints declare each ripple stage a generated clock and stop a
       false path into the synchronizer, and disable the clock-gating check
       only on the synchronizer's own gate.
     - logic_flow (benches/logic_flow.py, flow/constraint.sdc): each corner
       timed alone prints the stage-0 gate's clock-gating slack (setup
       49.3 ns, hold 0.13 ns) and 0 unclocked and 0 unconstrained endpoints.
       Without the generated clocks the counts are 7 and 14.
     - covered, met
   * - F3
     - The flat extraction of every mirror unit slows the transients, and the
       conversion and power runs approach their bench limits.
     - medium
     - Conversion power and idle current are separate decks (power at tt,
       idle at ff_hot). The conversion command runs its six conversion frames
       side by side, one ngspice thread each.
     - every command prints the elapsed time of each ngspice run; the README
       gives the last clean-clone CI time.
     - covered
   * - F4
     - A runt on ripple stage 0 can clock stage 1 and give n + 2 at n = 127
       or 128.
     - medium
     - A falling-edge synchronizer samples stop or full and gates stage 0,
       and shuts its own clock once set. Reset opens on a rising clock edge
       and rst_n rises on the next falling edge.
     - ``make stop-edge``: stop stepped in 1 ps steps and bisected across the
       sampling edge at n = 127 and 128 on the gate netlist at ss_cold and
       ff_hot, 228 runs, only n or n + 1 seen (doc/stop_edge.rst).
     - covered

Findings on the reset device, the noise estimate and the column mode
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The soft reset settles with a time constant C_D UT / I_D whatever the
       reset device's width, so a 1.2/0.45 um device still leaves 2 to 3 LSB
       of lag at ss_cold with a 200 ns reset.
     - high
     - The device is widened for the V_PD0 spread only. The reset length is
       1.2 us, from the lag sweep, in every bench that runs a frame and in
       the datasheet's pin timing.
     - ``make lag`` at every corner over reset lengths of 200 to 1500 ns
       (doc/lag_results.rst).
     - covered, met with the bench photodiode only (0.53 LSB at ss_cold,
       0.00 at tt and ff_hot)
   * - M2
     - A highlight that trips inside the sample window, or a pixel whose
       latch is still set, pulls vcpc to vdda through its power-down pull-up
       and starves every cascode in the column.
     - high
     - Each pixel samples only while rst is high (smp tied to rst in
       pixel_col), and the hold switches close on smp AND NOT pdn, so a set
       latch never joins the lines.
     - column bench: a pixel at about 1 uA and one at code 15 beside a dim
       pixel, and a frame that starts with their latches still set.
     - covered in CI (signoff/column.toml), met: the second frame starts with the three drawn pixels' latches set, the dim pixel reads 240 against 238.9 at tt with bright as with dark neighbours, and the column's conversion row holds at every corner (1.16, 1.38 and 0.69 LSB)
   * - M3
     - bias_mirror's five gate switches leak 60 to 120 pA onto a held vbp at
       ff_hot, a droop of 3 to 9 mV over 25.5 us.
     - high
     - trim_mirror keeps every unit gate and only the hold switch on the held
       vbp and selects its units by switches in the drains.
     - column_droop deck at ff_hot, trim codes 0 and 31; the column fault
       puts one trim bit's gate switch back on the held node.
     - covered in CI, met: the droop deck gives 0.24 mV at ff_hot against 0.3 mV, and the planted fault trim_gate_switch_on_vbp fails it; trim_mirror's held_vbp_leak row gives 1.63 pA at ff_hot and fails with the fault at 18.7 pA
   * - M4
     - After power-up or a pause the held nodes start at vdda, and a 200 ns
       sample cannot recover them.
     - medium
     - With the lines driven, an ordinary frame's 1.2 us reset needs no line
       recovery. The first reset after power-up or a pause lasts at least
       3.5 us, or the first frame is discarded, as the datasheet states.
     - column_bias's settling row from held nodes and lines at vdda; column
       bench, settling of the held vbp when the second frame's reset opens,
       after a whole frame with the reference stepped down.
     - covered in CI, met: the lines settle from vdda in 2.88 to 2.91 us, under the stated 3.5 us first reset, and the second frame's held vbp lies within 0.12 mV of its settled value
   * - M5
     - The column's vdda drop during the sample is frozen into every pixel's
       bias.
     - medium
     - The sample is taken during reset, when every pixel draws its
       on-current whatever the scene, so the drop is the same each frame and
       is trimmed out, and vdda enters the rail at both ends (D5).
     - column bench with the rail's resistance: the middle pixel's drop when
       the sample ends and the crosstalk of bright against dark neighbours.
     - covered in CI, met: the middle pixel's drop is 1.48 to 1.50 mV when the sample ends, the same each frame within 0.03 mV, and the crosstalk 0.012 mV
   * - M6
     - A photodiode leaking less than the bench model leaves a long-dark pixel
       higher at reset, and its first lit frame reads high.
     - medium
     - Lag stated for the bench photodiode only.
     - No bench runs such a photodiode.
     - open

Findings on the column's second cut
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D4
     - A column reference of 16 uA kept on all the time costs 0.83 uW a
       pixel against a share of 0.5 uW, and 0.25 uA a pixel of idle current.
     - medium
     - column_bias steps down to its 2 uA keep-alive once csmp falls, a clock
       period after rst, when every hold switch is open.
     - column_power deck at tt (column_share row, the column's power over a
       frame of 1.2 us reset and 256 clock periods shared by 64, reference
       input included), column_idle deck at ff_hot with the column's hold
       current shared by 64, and the droop deck with the line step across
       the open hold switches.
     - covered in CI, met: the column's share is 0.21 uW at tt against 0.5 uW (0.20 uW in the column bench's own frames), and the idle row includes the 3.1 uA of hold current shared by 64
   * - D5
     - A far-end drop of 10 to 20 mV during the sample puts the far pixels'
       trip 16 to 32 mV low, and the rail's resistance moves it with
       temperature while the codes are held from tt.
     - medium
     - vdda enters the column's rail at both ends, and the rail is 2 um of
       Metal2. The datasheet states the largest rail resistance allowed.
     - column bench: rail resistors with the metal's temperature
       coefficient, three drawn pixels at the middle of the column, the
       middle's drop when each sample ends (column_vdda_drop row); column
       trim on a pixel at the middle with the same rail.
     - covered in CI, met: 1.48 to 1.50 mV at the middle against 2 mV, the column trim runs at the middle on the same rail, and the datasheet states 130 Ohm end to end as the largest rail

Findings on the dark-current compensation
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - Dark sources on the pixel's own vdda lose V_SG where the far end of
       vdda sits 10 to 20 mV low while the column converts, 1.7 to 3 LSB at
       code 232 at tt and 5 to 9 LSB at ff_hot, depending on the scene.
     - high
     - dark_source and dark_ref's supplying PMOS take source and n-well from
       vddk, a line of its own that carries only picoamps, and vdk's
       decoupling sits between vdk and vddk.
     - column bench with compensation, the far pixel's code with the other
       pixels tripping early and late.
     - fix drawn (vddk on Metal4 in core_col), test not built yet (pending)
   * - D2
     - A source follower's set point moves one to one with vdda and the
       process, about 25 % of overcompensation at ff_hot.
     - high
     - A differential stage with a gain of 13 to 34 compares the cathode with
       a resistor tap just under vdda / 2 and drives vdk through a follower;
       the cathode's 10 pF sets the dominant pole.
     - dark_ref_setpoint, dark_ref_loop and dark_ref_startup at every corner,
       and the net current of a dark core_col (signoff/compensation.toml).
     - covered in CI, met: set point -19 to -31 mV, phase margin 86 to 88
       degrees, start-up 2.2 to 13.2 ms, net current 0.051 to 0.063 of the
       leakage; with mismatch 3 of 30 samples at ff_hot are overcompensated
       (pending)
   * - D3
     - A dark pixel rests where its leakage is above the copied mean, so
       soft resets lift it higher, about 1.6 LSB of lag at ss_cold.
     - medium
     - The column's reset length with compensation comes from a lag sweep
       with compensation on, from an operating point with rst high.
     - lag sweep with compensation at every corner, a lit frame at code 232.
     - not built yet (pending)
