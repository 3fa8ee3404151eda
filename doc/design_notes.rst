Design notes
============

Each note records a design failure met on the way, its cause and its fix.
Figures come from schematic runs of the named bench, through ``signoff sim``.

Mirror units made the transient too slow
----------------------------------------

The first bias_mirror repeated its 0.6/4 um PMOS unit 75 times and the
comparator's stage-2 load 8 times, and a one-frame whole-pixel transient
took two and a half minutes. The first cut then drew each branch as one device
with ``ng`` fingers. The drawn core now has every unit as its own device, so
the schematic repeats the units again, which LVS compares one by one. The
trip points at codes 0, 16 and 31 did not move (gain bench at tt, 728.649
and 803.753 mV either way). The cost is paid in run time: the gain bench at tt
went from 20 s to 55 s, and the conversion command runs its six conversion
frames side by side (up to six workers, one ngspice thread each). It took
2.5 minutes a corner alone and about 4 minutes a corner in the CI run, where
it shares the machine with the trim runs.

The bench photodiode leaks
--------------------------

The kit's dantenna of 8 x 8 um, which stands for the photodiode's junction,
leaks 119 pA at 1.5 V and 27 C and 439 pA at 85 C (dark_current_pa of the
conversion bench, schematic). Against the photocurrent alone, code 232 came
out 5 LSB low at tt and 24 LSB low at ff_hot in the same runs. The
conversion bench now measures the dark current of pd (junction and reset
device, with rst low) against its voltage at each corner, and I_D in the
formula is the photocurrent plus the dark current averaged along the run's own
discharge. C_D is read the same way under its test current. The error against
the photocurrent alone is still printed (error_photocurrent_lsb). Dark-current
compensation is outside this IP.

Bright frames forward bias the junction
---------------------------------------

At ff_hot the C_D run let pd fall past 0 V after the trip, and the dantenna
model (700 ns transit time) stopped the simulator with a time step too small.
A bright pixel does forward bias its junction, but nothing is measured there.
The first frame of each run now ends before pd can fall below 0.3 V, and the
last frame stops 200 mV below Vtrip, well after done has risen.

The gate-level counter stalls the simulator
-------------------------------------------

The power and idle decks simulate the counter as its sg13g2 gate netlist
(15 cells). Its runs stop at a clock edge with a time step too small: ten
non-converged steps in a row cut the step to nothing, naming clk, rst_n or a
node inside a cell. Which edge fails moves with every setting, and the
largest time step does not decide it. On the 1.65 us count test at tt, largest
steps of 2, 5 and 10 ns stalled while 20 and 50 ns ran, and at ss_cold 5 ns
stalled while 2, 10, 20 and 50 ns ran. A 20 us free count at tt stalled at
every largest step from 0.5 to 50 ns and ran at 0.2 ns (479 s).
Trapezoidal and first-order Gear integration, itl4, reltol, vntol, abstol,
KLU, gmin, rshunt, cshunt up to 1 fF and a smooth clock did not cure it. A
tighter truncation error (trtol=1) ran the 20 us count at 2 and 5 ns. The
power deck and the gate-netlist tests therefore use trtol=1 with a 2 ns
largest step, and the idle deck plain Gear at 2 ns, which ran. The short
counting deck of the crossings still stalled at ss_cold with 3.6 V and at tt
and 85 C with trtol=1 and 2 ns, and runs with a 0.2 ns largest step. The
evidence points to the solver and the lv device models rather than the
design, and a change elsewhere in the pixel can bring the stall back.

The whole-pixel transient crawled during the supply ramp
--------------------------------------------------------

On the extracted core at ff_hot one conversion run (code 24, trim code 0)
crawled at 0.1 ps steps 180 ns into the supply ramp, with x1 and vcp moving
fastest, and had not finished after 12 minutes. gmin of 1e-11 S ran the deck
with one photocurrent and crawled again with 0.06 % less. Trapezoidal
integration and a 0.1 us ramp each ran the first deck and were not tried
further. 0.01 fF on every node (cshunt=1e-17), which gives the device
models' internal nodes a capacitance, ran five photocurrents around the
failing one, and the conversion decks now carry it.

Idle current at ff_hot
----------------------

The first cut drew 0.726 uA after the trip at ff_hot against 0.5 uA: 0.39 uA
of leakage of a 47-cell Gray counter and 0.31 uA from the clock toggling the
inverters of sg13g2_lgcp_1. That was the first recorded attempt on the row.
The second attempt replaced it by a ripple counter of nine sg13g2_dfrbp_1
behind a static and2_1, whose enable is a falling-edge synchronizer clocked
through a nor2_1 that its own output shuts (15 cells). The idle deck
(extracted core, level shifter schematic, counter gate netlist, code-250
photocurrent, code 252) gives 0.314 uA: 0.0005 uA from vdda and 0.3135 uA
from vddd. The gate netlist alone at ff, 85 C and 1.32 V, held at code 250
with hold set, draws 313 nA, of which the nine flip-flops leak 292 nA (31 to
34 nA each), the gates 21 nA and the running clock 0.5 nA. The row is met.

The latch's done output crept before the latch decided
------------------------------------------------------

done was first taken straight from the latch node, which rises to about 0.5 V
before the latch snaps. The level shifter's inverter on vddd switches near the
NMOS threshold, so stop rose 2.5 to 4.6 ns before the latch had decided. done
is now buffered from the second node, and stop follows done by 0.06 to 0.1 ns.

The latch set early and drew crowbar current on a slow set_n
------------------------------------------------------------

out falls over tens of nanoseconds at the trip. With minimum devices the set
threshold on set_n was about 1.25 V, and crowbar current flowed over a wide
window. The keeper NMOS is now 4 um long, which puts the threshold near vdda/2
(1.62 V at tt).

The first drawn mirror doubled the bias recovery
------------------------------------------------

The first layout of bias_mirror placed each 0.6/4 um unit on a 5 um pitch
with its length along x, and every row of the 5 x 17 array carried a channel
with all 23 nets of the cell. The cell was 97.0 x 47.73 um and its extracted
wiring 638 fF, with 137 fF on vbp and about 135 fF on each of g3 and g4,
which join vbp when their bit is on. vbp slews on the 0.5 uA reference after
power-down, and a deck of the mirror alone at code 0 and ss_cold settled it
to 10 mV in 1108 ns on the extraction against 554 ns on the schematic. The
array was redrawn with each unit's length along y on a 1.5 um column pitch,
gate lines on Metal2 over the units, the reference and base units in rows of
their own and only each row's own nets in its channel. The cell is now
30.72 x 44.44 um (1365 um2) with 166 fF of wiring, 54 fF of it on vbp. In
the CI run of the conversion bench on the extracted core the bias recovers in
344 ns at trim code 0 and 660 ns at trim code 31 at tt, and in 381 and
712 ns at ss_cold (measured from the opening of reset).

The thick-oxide marker grew past the cell edge
----------------------------------------------

The kit's GDS output grows the thick-oxide marker 0.27 um around hv
diffusion and widens it to 0.86 um, so a 0.30 um substrate tap near a cell
edge pushed the marker up to 0.19 um outside the cell. The taps were pulled
in from the edges and widened to 0.32 um, and the devices next to them moved
to keep the tap-to-gate spacing. Stacking the stop_latch on the comparator in
core then failed TGO.e, because the markers of the two n-well taps were
0.77 um apart. The latch is lifted by 0.2 um and the gap is filled with its
vdda Metal1 and n-well.

Magic merges a cell placed on an identical copy
-----------------------------------------------

Placing a row of units exactly on top of an identical row, as a loop over the
array map does before it moves each row, made Magic drop one of them. The
array script places each row at a provisional height of its own and moves it
afterwards.

The extracted comparator is slower
----------------------------------

The delay from the Vtrip crossing to done at code 232 and trim code 0 rose
from 73 ns on the schematic to 90 ns on the extracted core at tt, and is
104 ns at ss_cold (conversion bench, CI run). x1 carries 8 fF of wiring against the
3 fF estimate, and pd couples 0.44 fF into x1. The plan's budget was 80 ns at
tt. The conversion error stays at 1.21 LSB at tt and 1.60 LSB at ss_cold,
which leaves more than the 0.5 LSB margin kept at tt, so no change was
made. The error budget is itemized below.

Conversion error budget
-----------------------

The conversion bench splits each run's error (code less formula) into three
parts, in LSB: rounding (code less the time to done in clock periods), delay
(the time from the Vtrip crossing to done) and reading (the time to the Vtrip
crossing less the formula, which carries the V_PD0, C_D and I_D readings).
The worst run at each corner in the CI run, all on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Error
     - Rounding
     - Delay
     - Reading
   * - tt
     - code 232, trim code 0
     - 1.21 LSB (237 against 235.80)
     - 0.31
     - 0.90
     - 0.00
   * - ss_cold
     - code 232, trim code 0
     - 1.60 LSB (239 against 237.41)
     - 0.36
     - 1.04
     - 0.19
   * - ff_hot
     - code 232, trim code 0
     - 1.10 LSB (236 against 234.90)
     - 0.45
     - 0.69
     - -0.04

The delay is the largest part at code 232 and always adds to the code. The
margin is 0.79 LSB at tt (limit 2 LSB) and 1.40 LSB at ss_cold (limit
3 LSB). The reading part stays within 0.2 LSB, so V_PD0, C_D and the dark
current are read well enough. Rounding spans plus and minus 0.5 LSB by
design.

The clock tree kept toggling after the trip
-------------------------------------------

The stock flow's tree builder put three buf_2 and a dummy load on clk, which
still runs after the trip, so they would have drawn current that the idle
budget does not hold. clk reaches only the two clock gates, so
flow/config.mk points the tree builder at gated_clk alone (``CTS_ARGS =
-clk_nets gated_clk``), which has a single sink and gets no buffer. Port
buffers were left out as well (``DONT_BUFFER_PORTS``), because the ports are
wires inside the pixel. The routed counter keeps the 15 cells of the gate
netlist that the idle bench simulates (logic_flow's final_cells).

Timing repair saw hold misses that no corner has
------------------------------------------------

With the slow and fast corners loaded in one session, the repair after the
tree gave each ripple stage's clock at the fast corner the slow corner's
latency up to its divider, found hold misses of up to 1 ns and added ten
dlygate4sd3 cells. Neither corner timed alone has those misses. The flow now
skips that repair (``SKIP_CTS_REPAIR_TIMING``, ``SKIP_INCREMENTAL_REPAIR``)
and benches/logic_flow.py times each corner alone on the final database with
its parasitics. The least hold slack is 0.0105 ns, the synchronizer's removal
check at the fast corner, where rst_n rises on the sampling edge with D low.

A broken asynchronous reset hid behind the clock gate
-----------------------------------------------------

In the first reset test rst_n fell while clk was high. The AND gate's enable
then cleared and gave the ripple chain an edge that reset it at zero delay,
so a counter whose stages reset on the wrong rst_n edge passed. The test now
asserts reset in both clock phases, and the wrong-edge copy fails with 8
unknown bits (tests/test_logic_reset.py).

The model lost a stop after a quick reset
-----------------------------------------

The first model raised stop in one process that slept through the
comparator's delay. A frame reset between its crossing and its stop, whose
next frame crossed within that delay, would never have seen the second
crossing and would have read 255. Each crossing now raises its stop in a
process of its own, which drops the stop if reset has come in between. The
logic bench never met the case, and its figures did not change (3617 checks,
0 failures).

A slip in the pixel's own wiring was invisible
----------------------------------------------

With the trim bits of the pixel's instance of core in reverse order, trim
code 16 reaches the mirror as code 1 and the whole pixel trips about 40 mV
low. No bench saw it. The conversion bench runs codes 0 and 31, which read
the same either way, the trim, gain and psr benches drive core directly, and
the first model bench took its delay runs from the whole pixel, so the fitted
delay swallowed the shifted trip point. The model's delay and C_D runs now
wire core, level shifter and counter in the bench, as pixel does, and the
model is compared with the whole pixel. The reversed wiring then gives
3 LSB against 2 at tt (model bench on a patched copy, 129 against 132), and
it stays as a planted fault (tests/faults/pixel_trim_reversed.patch).

The commands also took the project from the installed package's location,
which under a planted fault is the original tree and not signoff's patched
copy. balpix.decks now takes the project from the folder that the bench
starts in, which signoff sets to the copy.

The reset device set the code spread
------------------------------------

The spread bench gave a mid-scale code sigma of 1.05 LSB over 30 samples at
tt with the minimum 0.3/0.45 um reset device, against the stretch goal of
1 LSB. The trimmed trip point contributed 0.06 LSB of it. The rest was the
spread of V_PD0, 13.4 mV sigma, from the device's threshold mismatch. The
device is now 1.2/0.45 um, four times the area, and the same 30 samples give
a V_PD0 sigma of 7.08 mV and a code sigma of 0.54 LSB (spread bench at tt,
extracted core). The V_PD0 figure is 0.08 mV over the 7 mV target, because
about 2.6 mV of the sigma does not scale with the device's area. A
1.6/0.45 um device would bring it to about 6.3 mV by the same split. This is
the first recorded attempt on that target.

A wider reset device does not shorten the lag
---------------------------------------------

The soft reset ends in weak inversion, where pd settles with a time constant
C_D UT / I_D whatever the device's width, so the 1.2/0.45 um device left the
lag where it was. A lit frame (code 128) after a dark one starts from a pd
that the soft reset cannot pull down, and after a bright one from a pd near
0.3 V. The lag sweep (``make lag``, frames from an operating point with rst
high, so the dark pixel has been dark for long) gives V_PD0 differences at
ss_cold of 80, 54, 35, 20, 10, 5.0 and 1.5 mV at reset lengths of 200, 400,
600, 800, 1000, 1200 and 1500 ns, against about 9.3 mV a code. A first sweep
from a supply ramp gave 1.4 mV at 800 ns, because the ramp's single reset
left the dark pixel lower than a long dark history does, and the hand
estimate of 0.6 to 0.8 us was fitted to that case. The reset is now 1.2 us in
every bench that runs a frame, which leaves 0.53 LSB at ss_cold and under
0.01 LSB at tt and ff_hot with the bench photodiode. The reset_level row of
signoff/pd_reset.toml follows the better device up to 2.0 V, and the
long-device fault still fails it (1.908 V at ss_cold).

The widened reset device stalled the supply ramp
------------------------------------------------

With the 1.2/0.45 um device, whole-pixel transients that start from a supply
ramp crawled at 1e-20 s steps (a dark frame took over 20 minutes at tt where
it took 11 s with the old device) or stopped with a time step too small on
vddd's branch at about 0.16 us. Which runs failed changed with the
photocurrent and with every cshunt value from 1e-17 to 4e-15 F, and
maxord, itl4, rshunt, gmin, xmu and abstol did not cure it. The same runs
from an operating point with the supplies on and rst high took 6 to 60 s at
ff_hot. The conversion, model, spread and lag benches now start that way,
and the power and idle decks, which run the gate-level counter and did not
stall, still start from a supply ramp with the latch in its power-up state.

core_col drawn like core missed its area
----------------------------------------

The first core_col, placed exactly as core, measured 60.65 x 35.58 um
(2157.9 um2) against the 2000 um2 target, because trim_mirror's unit array is
about 9 um wider than its peripheral rows and core's floorplan starts the
routing channel at the mirror's outline. trim_mirror now brings its
right-hand pins (pdn, x1, vbp, vcp) out at the peripheral rows' edge, inside
its outline, and core.tcl starts the channel at the mirror's x1 pin, so the
comparator, reset device and latch sit under the array. core_col is
51.69 x 35.58 um (1839.1 um2). For core the two starting points coincide and
its drawing is unchanged. Routing trim_mirror's drains over the units keeps
the cell short but couples 43 fF of drain wiring to the held vbp, which a
power-down moves by about 21 fC that the lines take back at the next sample.

The held bias droops between samples
------------------------------------

The droop deck at ff_hot (development run of the first cut, core_col and
column_bias extracted) gave 5.94 mV at trim code 31 and 2.06 mV at code 0
over 25.5 us, against 0.3 mV. column_bias stopped its reference with smp, so
between samples the lines floated toward vdda (vcpc rose 1.1 V, vbpc 0.4 V)
and coupled into the held nodes through the off hold switches and the
array's drain wiring, and the power-down pull-up leaked onto the held vcp
from vdda. The same events moved the held vbp by about 6 mV just after the
opening, so the converting trip point lay about 10 mV below the DC trip and
the dim pixel missed the 2 LSB conversion row at tt (2.10 LSB).

column_bias now keeps the lines driven. Its 1 uA input feeds an NMOS mirror
with two keep-alive units that always pull 2 uA from vcpc and 15 units
behind a switch on csmp, the column's own sample, which falls a clock period
after rst. The lines therefore carry 17 uA while the pixels' hold switches
open and close, and step to their 2 uA levels (115 to 152 mV on vbpc, 302 to
389 mV on vcpc) only once every switch is off. With a single keep-alive unit
the steps were 138 to 183 mV and 357 to 466 mV, and the held vbp moved 0.31 mV
over a hold at ff_hot on the extracted core_col, through about 1 fF of
wiring from each line to its held node and through the held vcp's drift into
ncas and the trim drains (up to 42 fF to the held vbp at code 31).
The power-down pull-up of the held vcp takes its source from pdn instead of
vdda, so in operation its gate sits 1.6 V above both ends and only its
junction leaks (0.04 pA at ff_hot against 23 pA before). On the schematic the
droop deck now gives 0.007 mV at ff_hot.

The next frame's sample did not settle in 1.2 us at ff_hot
----------------------------------------------------------

With csmp rising one clock period before rst, the held vbp of the drawn
pixels lay 0.56 mV from its settled value when the second frame's reset
opened at ff_hot (column bench, extracted core_col), against 0.5 mV. The
lines had come only from 183 to 78 mV of their sampling level when the hold
switches closed. Every pixel that had tripped also rejoined with its held
vcp at vdda, which lifted vcpc by about 190 mV, cut the reference's cascode
for some tens of nanoseconds and let vbpc rise 20 mV with the 64 held nodes
on it, and a tripped pixel's held vbp had moved 26 mV through ncas. csmp now
rises four clock periods before rst, so the lines are back before the
switches close, and the same run gave 0.14 mV.

The held vbp steps when the hold switches open
----------------------------------------------

With the lines driven, the held vbp still stepped 1.4 to 1.5 mV toward vdda
at tt in the column bench (extracted core_col), against 0.1 to 0.2 mV on a
single pixel with stiff lines. The hold switch is 0.6/0.4 um with a
0.3/0.4 um dummy on the held side that turns on with sample, after the
switch is off, and the sample wiring was moved off the held vbp in the
layout (sample_b to vbp from 0.27 to 0.02 fF). The remaining step came from
the line side: 64 switches turning off together push the line side half of
their channel charge into the lines and the still connected held nodes as
one node, a common step of about 1 mV that no per-pixel held-side dummy can
take back. Each pixel now carries a second 0.3/0.4 um dummy on its line,
gated by smp itself, which turns on a gate delay before the NAND output turns
the switch off and so takes that charge from the line first. On the
schematic the step fell from 1.0 to 0.4 to 0.5 mV, and on the extraction to
0.72 mV at tt and 1.46 mV at ff_hot.

The extraction then showed 0.85 fF from sample_b to vbpc and 0.57 fF from
sample_b to vcpc in every pixel, which kick the whole column's lines as the
switches open. The lines now run on Metal3 and Metal4 above the other
wiring with their own drops beside the switches, and no sample net couples
more than 0.07 fF to either line. With those kicks gone the step came to
1.18 mV at tt and 1.87 mV at ff_hot: the held vbp lands about 1.5 to 2.4 mV
above the line as the switch opens, and the line-side kick had partly hidden
that. A held-side dummy 0.9 um long instead of 0.4 um would take back about
1.5 fC more, but it moved the held trip 1.8 to 2.7 mV from the sampling trip
and was not kept. The step row stays missed in signoff/pending after these
four attempts. The held trip, which the conversion and the trim use, lies
within 1.1 mV of the sampling trip at every corner.

The held vcp switch is an NMOS alone, since vcp lies between 0.9 and 2.0 V
at every corner, with its dummy on a third, later phase. A transmission gate
stepped the held vcp by -34 to -48 mV, which moved ncas and through its 12 fF
to vbp made codes 0 and 31 differ by up to 1.9 mV. The NMOS with its dummy
steps vcp by +4 to +15 mV.

A tripping pixel moves its own held vbp
---------------------------------------

A pixel that trips powers its comparator down by pulling the held vcp to
vdda, and ncas then rises and couples through its 12 fF of wiring and the
units' gate-drain charge into the held vbp, by about 43 mV at tt. The pixel
has finished converting, and its next sample restores vbp within the reset,
so this costs nothing, but the highlight, which trips within 200 ns, showed
it as a 43 mV hold step. The bench reads the hold step only for pixels that
have not tripped 200 ns after the opening.

The drawn column's operating point failed
-----------------------------------------

With the new column_bias the column decks' operating point failed (gmin and
source stepping both) on the netlist with its parallel fingers joined, while
the same deck without rshunt=1e14, or with the netlist as extracted, ran. The
rshunt option is gone from the column bench's decks. The held trip ramps
once stopped with a time step too small at 3.2 us on the bench reference's
branch. The frames are repeated once at half the largest step when that
happens, and the ramps at 5 and then 2 ns.

In the column trim, some mismatch samples found no operating point for
their DC sweeps (gmin and source stepping both failed), with the deselected
trim drains left floating at code 0. The trim's decks put 1e13 ohm from
every node to ground (at most 0.3 pA), which gives them one. The held trip
ramps of 2 to 4 samples a corner then stalled on the bench reference or a
load group's sample node, and now run again at smaller steps as above.

Counters in one column deck shared their state
----------------------------------------------

Two d_cosim instances of one counter library in the column deck shared the
Verilator model's state and counted 22 where 19 was due, and two instances
with the same irreversible value crashed ngspice 45. Each drawn pixel now
loads its own copy of the library from the run folder with its own
irreversible value.

The column decks stalled on their supplies
------------------------------------------

The column idle deck stopped with a time step too small on the column's
supply branch, which carried about 30 pF of gate load directly, and then at
falling clock edges. The column is fed through 10 Ohm, and the deck ran with
cshunt and a 1 ns largest step (26.5 minutes at ff_hot), where trtol=1 had
not finished after two hours. The other 63 pixels' gates draw no current
once they hold, so the idle deck now leaves them out and shares the
column's hold current by 64, and runs with a 2 ns largest step in about ten
minutes. The column bench's transients stalled as a comparator tripped, and
run with chgtol=1e-15, repeated once at half the largest step when they
stall. The extracted column_bias holds 539
single-finger devices, which made a column run about 5.5 times slower, so
the column bench joins identical kit devices before it simulates, and the
column trim, which runs mismatch samples, takes column_bias from its
schematic, whose mismatch moves every pixel of the column alike.

The column runs took CI over 30 minutes
---------------------------------------

CI on 8 cores took 33.4 minutes with the column in it. The column's power
and idle decks took 28 and 31 minutes because they simulated the extracted
column_bias with its fingers apart, and the column bench took 14 minutes at
ss_cold on its own and 19 under CI's load. Two thirds of a column
transient's time steps fell within 5 ns of a clock edge, where the analog
clock line, sensed by each counter's d_cosim bridge, forced steps of a few
picoseconds. Clock edges of 5 ns cut the steps by 13 % and a smooth clock
waveform added steps. The power and idle decks now run through
benches/column_supply.py on the netlist with its parallel fingers joined
(7.4 and 7.8 minutes on a core of their own and 13.0 and 13.9 under CI's
load, 7.7492 uW and 0.38563 uA against 7.7493 uW and 0.38583
uA before), and the column bench's counters count a digital 10 MHz clock in
their d_cosim model while the clock line stays low. The column bench at
ss_cold then took 5.4 minutes, and its figures moved by at most 0.002 mV and
0.0013 LSB, except the crosstalk (0.0114 to 0.0133 mV). The pixel's own
benches keep the analog clock into the counter.
The CI run at 849b21c took 25.2 minutes, with the column bench at 9.8
minutes at ss_cold under that load. The power and idle decks still take
longer than 10 minutes under CI's load, where ten sign-off jobs and the
benches' own workers share 8 cores. Their time goes into the counter's gate
netlist at every clock edge, which they must keep for the logic's power and
leakage. The power deck with cshunt in place of trtol=1 stopped with a time
step too small at tt.

dark_ref's cathode ran to the rail at start-up
----------------------------------------------

From a supply ramp with the cathode at vss, dark_ref's supplying PMOS is
fully on and drove the cathode to the rail, and only the reference diode's
leakage brought it back, over 150 ms at ss_cold. A 2/6 um cascode between
the supplying PMOS and the cathode caps the charging current at about
35 nA, and a pull-up on the amplifier's other output lets vdk rise on
microamps once the cathode passes the tap. The cathode now settles within
5 mV in 4.6, 13.4 and 2.0 ms at tt, ss_cold and ff_hot. Weaker cascodes
(3 to 17 nA) settled in 7.5 to 11.6 ms at ss_cold, but their operating
point did not converge at one or more corners.

A sigma/mean row written in percent
-----------------------------------

signoff computes the sigma/mean statistic as a fraction. dark_source's
spread row first carried a limit of 4, meant as 4 %, which any spread would
have met. Its limit is 0.04 of the mean.

dark_source's pd wire coupled to rst_pd
---------------------------------------

The first route of dark_source's pd in core_col ran on Metal2 along
pd_reset and coupled 0.30 fF to rst_pd, which would move V_PD0 by about
14 mV when reset opens (an estimate, not simulated). The wire now runs down
the free channel beside the trim array and joins pd's existing wire from
above, with 0.077 fF to rst_pd. The lines vdk and vddk run on Metal4 beside
the vdda strap, where they cross no wire of the comparator or the latch;
core_col grew by 1.15 um in width to 1980.5 um2.

dark_ref's operating point needs a hint
---------------------------------------

With the supplying PMOS at 2/6 um, the size of dark_source, the set-point
deck's operating point failed at tt and fell back to a transient that left
the cathode 1.5 V off, and the loop deck's failed at ff_hot. Both decks now
start the cathode at vdda / 2 and vdk 0.45 V below vdda with .nodeset. The
loop deck still converged at ff_hot only with vdk 0.40 V below vdda, and at
no corner once the supplying PMOS was widened. The cathode's conductances
are picosiemens, which ngspice's default pivot thresholds refuse, so the
decks now set pivtol=1e-20, pivrel=1e-6 and itl1=20000, as the net-current
deck does, and the loop deck converges at every corner with vdk 0.40 to
0.50 V below vdda. A wrong operating point shows as a set point far off or
a loop without a crossing, both of which fail their rows.

The kit's dantenna leaks the same at any size
---------------------------------------------

A planted fault meant to make dark_ref's reference diode a quarter of the
pixel's (4 x 4 um) left every figure of the set-point deck unchanged: the
reference drew 130.3 pA at tt at either size. The model's leakage at these
voltages does not follow the junction's area. Its soft-breakdown term, which
is nearly all of that leakage, is the likely cause, which was not traced
further. The compensation therefore cannot be checked against
a wrong diode size in simulation, and the planted fault is instead a
supplying PMOS half the length of dark_source's, which halves the copy.

Compensation overshoots the leakage under mismatch at ff_hot
------------------------------------------------------------

Without mismatch a dark pixel's net current at vdda / 2 is 0.0167, 0.0217
and 0.0061 of its leakage at tt, ss_cold and ff_hot, inside the 0 to 0.10
aim. Over 30 mismatch samples at ff_hot, 12 are overcompensated (down to
-0.071 of the leakage): dark_ref's offset moves every copy of a column by
16 pA sigma and each pixel's source adds 13 pA sigma, against a nominal
margin of 3.2 pA. Moving the cathode further under vdda / 2 would take
about 70 mV for 5 % less leakage, past the set point's 50 mV, so dark_ref's
supplying PMOS is now 2.1/6 um against dark_source's 2/6 um, and each copy
carries 0.94 to 0.95 of the reference's current. The nominal net is then
0.059, 0.063 and 0.051 of the leakage, and over 30 samples at ff_hot 3 are
overcompensated (down to -0.021) and one is at 0.110. That stays open: the
spread of the copies, 0.75 LSB at code 232, is as large as the window.
Over the swing the source is flat while the leakage changes 3.5 times, so
a dark pixel at 0.8 V is overcompensated by 0.88 to 0.95 of its leakage and
one at 2.4 V undercompensated by 0.33 to 0.56.
