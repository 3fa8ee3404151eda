balpix digital pixel
====================

balpix is a digital pixel for an imaging chip on IHP SG13G2. Each pixel
turns the discharge of its photodiode into an 8-bit code with its own
single-slope converter. The photodiode node is reset to about 2.4 V and then
discharged by the photocurrent. A two-stage current-biased inverter
comparator watches the node, and when it falls below the trip point a 3.3 V
latch powers the comparator down and stops an 8-bit counter that has counted
a 10 MHz clock since reset opened. The code is

    n = (V_PD0 - Vtrip) C_D fclk / I_D

so bright pixels give small codes. A 5-bit trim of the comparator's bias
current per pixel holds the spread of the trip point to about 1 mV sigma. The
analog path uses sg13_hv devices at 3.3 V and the counter is sg13g2_stdcell
logic at 1.2 V.

Every figure below names its source. "Extracted core" means the flat Magic
extraction of the drawn core (reset device, comparator, trim mirror and
latch, wires included) with the level shifter as a schematic and the counter
as its RTL in d_cosim or its gate netlist on the kit's transistors. "Model"
means the real-number pixel model (model/pixel_model.sv) with figures fitted
to block runs at the same corner. "CI run" is ``signoff run`` on every
configuration in signoff/ on a clean clone of the commit named at the end of
this datasheet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - Analog supply: reset, comparator, trim mirror, latch
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - Logic supply: level shifter output and counter
   * - vss
     - supply
     - 0 V
     - Common ground and substrate
   * - pd
     - analog
     - vdda
     - Photodiode node (cathode of the n+/p-sub junction)
   * - rst
     - input
     - vdda
     - Reset, high for 1.2 us: pulls pd up, clears the latch, restores the bias
   * - rst_n
     - input
     - vddd
     - Counter reset, active low, asynchronous
   * - clk
     - input
     - vddd
     - Count clock, 10 MHz, high for the first half of each period
   * - iref
     - input
     - vdda
     - Reference current of the trim mirror, about 0.5 uA, drawn out of the pin
       by an external NMOS sink
   * - trim4 to trim0
     - input
     - vdda
     - Static trim code, 0 to 31 (trim4 is the most significant bit)
   * - q7 to q0
     - output
     - vddd
     - Code, valid once the counter has stopped
   * - done
     - output
     - vdda
     - High once the comparator has tripped

Operation
---------

A frame starts with rst high and rst_n low for 1.2 us. The soft-reset NMOS
pulls pd up to V_PD0, the reset-dominant latch is cleared and the
comparator's bias recovers. Reset must open (rst falls) on a rising clock
edge, and rst_n must rise on the falling edge after it, so that the opening
edge is not counted.

The photocurrent then discharges pd. When pd falls below the trip point,
stage 1 of the comparator rises, stage 2 falls and sets the latch. done goes
high, the level shifter raises stop at 1.2 V, and a synchronizer sets hold
on the next falling clock edge, which stops the count before the next rising
edge. The code is the number of rising edges between the opening and that
falling edge, which is the time to the trip rounded to whole clock periods.
A stop that lands on the sampling edge gives n or n + 1. With no trip the
count saturates at 255 (25.5 us after the opening).

Once the latch is set it powers the comparator down: stage 1's output is
clamped to vss, stage 2's to vdda, the bias line is pulled to vdda and the
reference branch is opened, so neither the comparator nor iref draws current.
No logic cell toggles after hold is set. You can read q at any time from
two clock periods after done until the next reset.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - Count clock
     - 10 MHz, 50 % duty cycle
   * - Reset length (rst high)
     - 1.2 us, which holds the image lag to 0.53 LSB at code 128 at ss_cold
       with the bench photodiode only (section Linearity, lag and trim steps)
   * - Opening of reset
     - on a rising clk edge
   * - Release of rst_n
     - on the next falling clk edge, 0 to 2 ns after it
   * - Bias recovery after the opening, slowest trim code
     - 0.71 us at ss_cold (extracted core)
   * - Earliest trip (code 16)
     - 1.6 us after the opening
   * - Delay from the trip-point crossing to done, code 232
     - 40 to 104 ns by trim code and corner (extracted core)
   * - Full scale (code 255)
     - 25.5 us after the opening

The trim code is static and is set before reset. The trim procedure, on a
chip and on the extracted core, is in doc/trim.rst.

Specification
-------------

Each row of the specification with its limit and its figure at each corner.
The margin is the distance to the limit at the worst corner. All rows are
judged by ``signoff run signoff/balpix.toml`` in CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
   * - Conversion error, 3 photocurrents at trim codes 0 and 31
     - 2 LSB at tt, 3 LSB at every corner
     - 1.10 LSB
     - 1.56 LSB
     - 0.64 LSB
     - 0.90 LSB (tt)
     - extracted core, conversion bench, CI run
   * - Trip-point sigma after trim, 30 samples
     - 3 mV (stretch 1.5 mV)
     - 0.74 mV
     - 0.74 mV
     - 0.92 mV
     - 2.08 mV (ff_hot)
     - extracted core, trim bench, CI run
   * - Trip-point sigma before trim, 30 samples
     - printed
     - 3.91 mV
     - 3.89 mV
     - 3.93 mV
     -
     - extracted core, trim bench, CI run
   * - Comparator DC gain, least over 32 trim codes
     - at least 1000 V/V
     - 6047 V/V
     - 6891 V/V
     - 4594 V/V
     - 3594 V/V (ff_hot)
     - extracted core, gain bench, CI run
   * - Trip-point shift with vdda, trim code 16
     - 40 mV/V
     - 1.0 mV/V
     - 1.4 mV/V
     - 0.8 mV/V
     - 38.6 mV/V (ss_cold)
     - extracted core, psr bench, CI run
   * - Mean power, mid-scale conversion (code 133), both supplies, iref included
     - 25 uW at tt
     - 8.74 uW
     -
     -
     - 16.26 uW
     - extracted core with the counter's gate netlist, power bench, CI run
   * - Current after the trip, clock running, both supplies
     - 0.5 uA at ff_hot
     -
     -
     - 0.358 uA
     - 0.142 uA
     - extracted core with the counter's gate netlist, idle bench, CI run
   * - Model against transistors, mid-scale code
     - 2 LSB
     - 0 LSB (129, 129)
     - 0 LSB (129, 129)
     - 1 LSB (128, 129)
     - 1 LSB (ff_hot)
     - model against extracted core, model bench, CI run
   * - Best-fit INL of the model, 32 photocurrents, codes 16 to 250
     - 1 LSB
     - 0.71 LSB
     - 0.74 LSB
     - 0.82 LSB
     - 0.18 LSB (ff_hot)
     - model, model bench, CI run
   * - Mid-scale code sigma, 30 samples (stretch)
     - 1 LSB at tt
     - 0.54 LSB
     -
     -
     - 0.46 LSB
     - model fed each sample's reset level and trimmed trip point from the
       extracted core, spread bench, CI run
   * - Counter bench around the model
     - 0 failures
     - 0 of 3617 checks
     -
     -
     -
     - model and counter RTL in Verilator, logic_bench, CI run
   * - Reset test, unknown outputs after reset
     - 0 bits
     - 0 (RTL and gate netlist, 4960 checks)
     -
     -
     -
     - Icarus, logic_reset, CI run
   * - Routed counter, violations
     - 0
     - 0 (routing and antenna)
     -
     -
     -
     - stock OpenROAD flow, logic_flow, CI run
   * - Routed counter, worst setup and hold slack, slow and fast Liberty corners, 5 % derate
     - not negative
     - setup 46.67 ns, hold 0.0105 ns
     -
     -
     - 0.0105 ns (hold)
     - routed counter with its parasitics, logic_flow, CI run

The counter's rows are judged once. The flow times the kit's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners, each alone. The conversion
error is measured against the formula with each run's own V_PD0, Vtrip and
C_D at its corner, and I_D is the photocurrent plus the bench photodiode's
own dark current averaged along the discharge. At code 232 the comparator's
delay adds 0.7 to 1.0 LSB, which is the largest part of the error
(doc/design_notes.rst, Conversion error budget).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdda, vddd
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 3.3 V, 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 3.0 V, 1.08 V
     - -20 C
     - wcs
   * - ff_hot
     - fast
     - 3.6 V, 1.32 V
     - 85 C
     - bcs

Each block's shortest bench was also run at eight crossings of these ranges
(slow and cold at high supplies, fast and hot at low supplies, skewed
devices, passives against transistors, typical devices at -20 and 85 C). All
met their rows (doc/crossings.rst).

Model
-----

model/pixel_model.sv reads like the pixel's equations:

- V_PD0 = reset_level - reset_slope ln((I_ph + reset_current) / 1 nA), the
  soft reset ending in weak inversion;
- dV/dt = -(I_ph + leak_current exp(V / leak_voltage)) / C_D, the
  photocurrent and the junction's leakage;
- the trip point Vtrip, and the delay from its crossing to stop,
  delay_fixed + delay_scale (slope / 1 V/us)^(-delay_power);
- the counter's RTL.

The model bench (benches/model.py) fits these figures at its own corner from
runs of the extracted core: V_PD0 against I_D over 8 photocurrents, a DC
sweep for Vtrip at trim code 16, the junction's leakage against voltage, a
charge run for C_D and transients for the delay. It then runs the model and
the transistors at the mid-scale photocurrent.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - reset_level
     - 2.499 V
     - 2.123 V
     - 2.891 V
   * - reset_slope
     - 30.5 mV
     - 26.0 mV
     - 35.8 mV
   * - reset_current
     - 1.62 nA
     - 1.19 nA
     - 2.59 nA
   * - leak_current, leak_voltage
     - 36.4 pA, 1.272 V
     - 7.5 pA, 1.106 V
     - 162.3 pA, 1.510 V
   * - Vtrip, trim code 16
     - 771.4 mV
     - 844.2 mV
     - 686.9 mV
   * - C_D
     - 64.29 fF
     - 63.57 fF
     - 65.12 fF
   * - delay_fixed, delay_scale, delay_power
     - 0, 31.6 ns, 0.308
     - 0, 34.5 ns, 0.307
     - 0, 29.3 ns, 0.238
   * - Mid-scale photocurrent
     - 8.19 nA
     - 6.07 nA
     - 10.20 nA
   * - Code, model and transistors
     - 129, 129
     - 129, 129
     - 128, 129
   * - Best-fit INL, codes and before rounding
     - 0.71, 0.65 LSB
     - 0.74, 0.73 LSB
     - 0.82, 0.61 LSB

The delay fit sets delay_fixed to its bound of 0 at every corner, so the delay
is a pure power of the slope, within 6 ns of the runs. The INL before
rounding to whole codes is 0.61 to 0.73 LSB, so the model's own curve sets
most of it. The model's curve at each corner is in
doc/model_results.rst (``make model-curve``).

The model and the transistors are compared on the whole pixel, while the
model's runs wire the blocks in the bench. A slip in the pixel's own wiring
therefore shows as a disagreement, which the planted fault with the trim bits
reversed shows (3 LSB at tt). A slip inside a block moves both together.

Linearity, lag and trim steps
-----------------------------

These sweeps are too long for CI. They are make targets whose results are
recorded in doc/ with the commit that made them.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Result
     - Source
   * - ``make linearity``: 32 photocurrents, codes 16 to 253, trim code 16
     - best-fit INL 0.50 LSB, code less formula 0.02 to 1.12 LSB
     - extracted core at tt (doc/linearity_results.rst)
   * - ``make lag``: a lit frame (code 128) after a dark frame and after a
       bright one (code 24), and a dark frame after each, at reset lengths of
       200 to 1500 ns, with the bench photodiode
     - with the 1.2 us reset, the code moves by 0 LSB at every corner. V_PD0
       moves by 0.02, 4.96 and 0.02 mV (lit) and 2.4, 50.5 and 0.08 mV (dark)
       at tt, ss_cold and ff_hot
     - extracted core at each corner (doc/lag_results.rst)
   * - ``make trim-steps``: every trim code at every corner, no mismatch
     - monotonic, steps 1.86 to 3.37 mV, range 70 to 83 mV
     - extracted core at each corner (doc/trim_steps_results.rst)
   * - ``make stop-edge``: stop stepped across the sampling edge
     - only n or n + 1 at codes 127 and 128
     - counter gate netlist at ss_cold and ff_hot (doc/stop_edge.rst)

Image lag is largest at ss_cold, where the reset device is slowest. The
sweep ran at reset lengths of 200, 400, 600, 800, 1000, 1200 and 1500 ns.
With the 1.2 us reset, a lit frame after a bright one starts 4.96 mV
(0.53 LSB) lower than after a dark one, and both read 133. With a 200 ns
reset it starts 80.4 mV lower and reads 9 LSB lower. These figures hold only
with the bench photodiode, whose leakage pulls a dark pixel down between
resets. A photodiode that leaks less than the bench model, as a real one
does, leaves a pixel that has been dark for many frames higher at its next
reset. Its first lit frame then reads a higher code and misses the 1 LSB
target at tt and ss_cold with the 1.2 us reset. No bench of this project runs
such a photodiode.

.. image:: code_against_current.png

.. image:: trip_against_trim.png

.. image:: trip_histogram.png

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - pd_reset
     - 8.8 um2
     - drawn, bounding box
   * - comparator
     - 197.8 um2
     - drawn, bounding box
   * - bias_mirror
     - 1365.2 um2
     - drawn, bounding box
   * - stop_latch
     - 69.6 um2
     - drawn, bounding box
   * - core (the four blocks and their wires)
     - 2385.1 um2 (53.67 x 44.44 um)
     - drawn, bounding box
   * - counter
     - 15 cells
     - routed by the stock OpenROAD flow (logic_flow)

The photodiode (an 8 x 8 um n+/p-sub junction in the benches) and the level
shifter are not drawn.

.. image:: core_layout.png

Power
-----

A mid-scale conversion (code 133) at tt draws 8.74 uW from both supplies,
7.15 uW of it analog (comparator, mirror, reference branch) and 1.59 uW logic.
After the trip the comparator and the reference branch are off and no logic
cell toggles, so the pixel draws 0.358 uA at ff_hot with the clock still
running into the clock gate: 0.0005 uA from vdda and 0.3574 uA from vddd,
almost all of it the leakage of the nine flip-flops.

Changes from the published 0.35 um pixel
----------------------------------------

balpix carries the pixel of "A simple analogue comparator for a digital CMOS
image sensor" (Przeglad Elektrotechniczny) to SG13G2 and keeps its
simplified comparator of two current-biased inverters (section Simplified
comparator), chosen there for its area at the cost of a trip point set by
thresholds, bias current, supply and temperature.

.. list-table::
   :header-rows: 1

   * - Item
     - Published pixel (0.35 um)
     - balpix
     - Why
   * - Process and devices
     - 0.35 um CMOS, four metals, 3.3 V
     - SG13G2, sg13_hv devices at 3.3 V for the analog path, sg13g2_stdcell at
       1.2 V for the counter
     - The 3.3 V devices keep a swing V_PD0 - Vtrip of about 1.6 V, near the
       1.8 V of the published typical values (section Digital pixel, equation
       1). The counter uses the kit's core cells and needs a level shifter.
   * - Comparator
     - two inverters of 1/1 um devices, 1 uA bias (section Simplified
       comparator)
     - the same topology, stage 1 loaded through a PMOS cascode, stage 2 with a
       cascoded load
     - The cascode keeps the trim array's drain capacitance off stage 1 and
       raises the gain to about 6000 V/V against the published 2900 V/V (Table
       1).
   * - Trip-point spread
     - 9 mV sigma of offset (Table 1), not trimmed
     - 3.9 mV sigma untrimmed, 0.74 to 0.92 mV after a 5-bit trim of the bias
       current
     - The published analysis (section Influence of mismatch on image quality)
       finds the comparator's offset one part among several. The trim removes
       it where the reset level and the photodiode are better matched.
   * - Power-down
     - a latch and a power-down of the comparator (section Digital pixel)
     - a reset-dominant 3.3 V latch that clamps both stages, pulls the bias
       line up and opens the reference branch
     - After the trip the pixel draws 0.358 uA at ff_hot.
   * - Counter
     - 8 D flip-flops of the foundry's library as a ripple counter
     - a ripple counter of nine sg13g2_dfrbp_1 behind a static clock gate,
       with a falling-edge synchronizer of stop that shuts its own clock,
       saturating at 255
     - The synchronizer gives n or n + 1 for any phase of stop, and no cell
       toggles after the trip.
   * - Photodiode
     - nwell/p-sub junction (section Layout design and simulation results)
     - an 8 x 8 um n+/p-sub junction as a bench model of C_D and leakage
     - The photodiode and its optics are outside this IP.

Temporal noise
--------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the temporal noise below is an estimate, not a simulated
figure. The noise bench (benches/noise.py, run by CI at every corner) takes
three parts that add in power at the trip:

- the comparator's input-referred noise: .noise of the extracted core at its
  trip point at trim code 16, latch held in reset, reset device off, output
  noise on out integrated from 10 Hz to 10 GHz and divided by the
  low-frequency gain, so it is weighed by the comparator's own bandwidth;
- the reset noise left on C_D by the soft reset, kT/2C;
- the photocurrent's shot noise over the discharge, sqrt(q (V_PD0 - Vtrip) / C_D).

The code noise is then n times the total over (V_PD0 - Vtrip). V_PD0 and C_D
come from a core run under the 30 nA test current.

.. list-table::
   :header-rows: 1

   * - Figure (estimate)
     - tt
     - ss_cold
     - ff_hot
   * - Comparator input noise, 10 Hz to 10 GHz
     - 116 uV
     - 106 uV
     - 133 uV
   * - The same above 40 kHz
     - 108 uV
     - 97 uV
     - 124 uV
   * - Reset noise, kT/2C
     - 180 uV
     - 166 uV
     - 195 uV
   * - Shot noise over the discharge
     - 2.01 mV
     - 1.73 mV
     - 2.26 mV
   * - Code sigma at code 24
     - 0.030 LSB
     - 0.035 LSB
     - 0.026 LSB
   * - Code sigma at code 128
     - 0.160 LSB
     - 0.188 LSB
     - 0.140 LSB
   * - Code sigma at code 232
     - 0.289 LSB
     - 0.340 LSB
     - 0.254 LSB

The pixel is limited by shot noise at every code. The comparator adds
0.017 LSB at code 232 at tt. These figures come from the noise bench of the
CI run named at the end of this datasheet, on the extracted core at each
corner.

Column mode
-----------

In column mode the pixels of a column share one pair of bias lines. One
column_bias at the column's foot turns a 1 uA reference into vbpc and vcpc,
17 uA while csmp is high and 2 uA otherwise, so the lines are always driven.
Each pixel_col samples the lines onto its own gates while rst is high and its
latch is clear, then holds them through the conversion. Choose column mode
where the per-pixel reference branch (0.5 uA from iref in every pixel during
its conversion) and its 14 reference units cost too much power or area.
Choose the per-pixel assembly where pixels must not share a reference or
the frame must start without a longer first reset.

.. list-table::
   :header-rows: 1

   * - Pin
     - Supply
     - Function
   * - vbpc, vcpc (pixel_col, column_bias)
     - vdda
     - Column bias lines, sampled by each pixel while its rst is high
   * - rst (pixel_col)
     - vdda
     - Reset and sample, high for 1.2 us each frame as in the pixel
   * - iref (column_bias)
     - vdda
     - 1 uA into the column, from the chip's bias distribution
   * - csmp (column_bias)
     - vdda
     - The column's sample: rises 400 ns before rst rises and falls 100 ns
       after rst falls
   * - others (pixel_col)
     -
     - As pixel, with vbpc and vcpc in place of iref

vdda must enter each column's rail at both ends. The first reset after
power-up, or after a pause in which the held nodes have leaked toward vdda,
must last at least 3.5 us, or the first frame must be discarded: from held
nodes and lines at vdda the lines settle within 0.5 mV in 2.88 us (tt),
2.91 us (ss_cold) and 2.89 us (ff_hot), from column_bias's own bench on its
extraction with a 64-pixel gate load.

Figures of the clean-clone CI run at commit 8cb0f8e (signoff/column.toml),
core_col and column_bias extracted. The column bench draws three whole
pixel_col at the middle of the column, the far end from both rail feeds, and
loads the rail and lines with the other 61 pixels in four groups of
transistors. The rail is 2 um of Metal2 with a temperature coefficient of
0.29 %/K. The bench's counters are the RTL in d_cosim counting a digital
10 MHz clock, and the power and idle benches use the counter's gate netlist
with a clock line.

.. list-table::
   :header-rows: 1

   * - Column figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Conversion error of the drawn pixels
     - 2 LSB at tt, 3 LSB
     - 1.16 LSB
     - 1.38 LSB
     - 0.69 LSB
   * - Held vbp against its settled value when the second frame opens
     - 0.5 mV
     - 0.12 mV
     - 0.11 mV
     - 0.11 mV
   * - Held vbp 200 ns after rst falls, less the line before
     - 1 mV
     - 1.18 mV (missed)
     - 0.74 mV
     - 1.87 mV (missed)
   * - Held trip less sampling trip
     - 2 mV (stretch)
     - 0.64 mV
     - 1.11 mV
     - 0.57 mV
   * - vdda drop at the middle when the sample ends
     - 2 mV
     - 1.50 mV
     - 1.48 mV
     - 1.48 mV
   * - Crosstalk of bright against dark neighbours
     - 0.5 mV
     - 0.012 mV
     - 0.012 mV
     - 0.012 mV
   * - Held vbp droop over 25.5 us, codes 0 and 31
     - 0.3 mV at ff_hot
     - 0.15 mV
     - 0.12 mV
     - 0.24 mV
   * - Held vcp drift over 25.5 us
     - 20 mV
     - 2.3 mV
     - 1.9 mV
     - 2.8 mV
   * - Trip-point sigma after trim, 30 samples, codes found at tt
     - 3 mV (stretch 1.5 mV)
     - 0.71 mV
     - 0.78 mV
     - 0.94 mV
   * - Mean power a pixel with 1/64 of the column, mid-scale
     - 25 uW at tt (stretch 7.5 uW)
     - 7.75 uW (stretch missed)
     -
     -
   * - Current a pixel after the trip with 1/64 of the column
     - 0.5 uA at ff_hot (stretch 0.35 uA)
     -
     -
     - 0.407 uA

The column's rail must stay under 130 Ohm end to end, fed at both ends, for
the 2 mV drop at the middle; the bench's rail measures 102, 103 and 99 Ohm
at tt, ss_cold and ff_hot. Each pixel's held trip sits 733.7 mV (code 0),
777.6 mV (code 16) and 810.9 mV (code 31) at tt.

.. list-table::
   :header-rows: 1

   * - Area
     - Value
   * - core_col
     - 1980.5 um2 (55.60 x 35.62 um) with its dark_source, against core's
       2385.1 um2
   * - column_bias
     - 6563 um2 (83.2 x 78.9 um), 103 um2 a pixel
   * - Pixel with its share of column_bias
     - 2083 um2 of core area, against core's 2385 um2

Dark-current compensation
-------------------------

Compensation is a column mode of its own, not yet complete. dark_ref at the
column's foot holds a shielded reference photodiode, the pixel's own 8 x 8 um
junction, at vdda / 2 with a PMOS on vddk and drives that PMOS's gate, vdk.
Each pixel's dark_source, a matched PMOS from vddk into pd in its own n-well,
copies 0.94 to 0.95 of the reference's current, its PMOS being 2/6 um
against the reference's 2.1/6 um. A dark pixel at vdda / 2 is left with 5.1
to 6.3 % of its leakage over the corners (on the extracted core_col), so the
net current on pd is the photocurrent and about a twentieth of the dark
current. With mismatch at ff_hot the copies spread by 0.75 LSB at code 232,
and 3 of 30 samples are overcompensated, which is still open.

.. list-table::
   :header-rows: 1

   * - Pin
     - Supply
     - Function
   * - vdk (pixel_col, dark_ref)
     - vddk
     - Gate line of the dark sources, driven by dark_ref. Tie it to vddk to
       turn compensation off.
   * - vddk (pixel_col, dark_ref)
     - own line
     - Source and n-well of every dark source, fed from vdda at the column's
       foot. It carries only picoamps, so it has no drop along the column.

The figures of this section come from the clean-clone CI run at commit
8cb0f8e (signoff/compensation.toml), dark_ref as a schematic and core_col
with its dark_source extracted.
dark_ref draws 0.35 to 0.68 uA with its resistor tap, and its loop settles
within 5 mV 2.2 ms (ff_hot) to 13.2 ms (ss_cold) after a supply ramp, so
discard the frames of the first 15 ms after power-up when compensation is
on. The column's conversion with compensation on, the image lag it adds and
the reset length it needs are not simulated yet. What compensation cannot
remove is the pixel-to-pixel spread of real dark current, which the bench
photodiode model does not hold.

Limits of these figures
-----------------------

The temporal noise is an estimate from .noise, not a simulation of the clocked
converter (section Temporal noise). The bench photodiode's leakage is the kit model's soft
breakdown term (about 119 pA at 1.5 V and 27 C, 440 pA at 85 C), far above a
real photodiode's dark current, and I_D in every formula includes it. The
level shifter is a schematic with a wire estimate. Per-pixel trim storage is
outside this IP. Dark-current compensation is being added as a column mode
(section Dark-current compensation).

The figures of the sections from Specification to Column mode come from the
clean-clone CI run at commit 8cb0f8e, with the 1.2/0.45 um reset device and
a 1.2 us reset, unless a row names another run. The sweeps come from the
commits named in their result files, some of them with the earlier
0.3/0.45 um reset device and a 200 ns reset. The lag sweep's files name
d065695 with uncommitted changes, and fea3591, which recorded them, changes
only files in doc/. The plots are made
by ``make plots`` (doc/plot_datasheet.py) from doc/data, whose files name the
run that made them.
