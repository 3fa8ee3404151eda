Design notes
============

Each note records a design failure met on the way, its cause and its fix.
Figures come from schematic runs of the named bench, through ``signoff sim``.

Mirror units made the transient too slow
----------------------------------------

The first bias_mirror repeated its 0.6/4 um PMOS unit 75 times and the
comparator's stage-2 load 8 times. A one-frame whole-pixel transient then took
two and a half minutes, nearly all of it in the PSP evaluation of the units.
Each mirror branch is now one device whose ``ng`` fingers are exactly the unit
(``w=18u ng=30`` is 30 units of 0.6 um). The trip points at codes 0, 16
and 31 were unchanged to 0.01 mV, and the mismatch is drawn once for the branch's whole
area, which has the same sigma as the sum of its units. The layout still draws
the units one by one.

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

The power deck simulates the counter as its sg13g2 gate netlist. With a 5 ns
largest time step its runs stopped 0.3 ns into a clock edge with a time step
too small, always naming an input node of the lv cells (clk, rst_n) and a
different edge for each setting tried: gear and trapezoidal integration,
reltol from 1e-3 to 1e-4, gmin, rshunt, cshunt, chgtol, trtol and KLU. The
gate netlist alone fails the same way at reltol 1e-3, so the cause lies in
the solver and the lv device models, not in the pixel. A 1 ns step with a 2 ns largest step,
and the 10 fF clock wire estimate in circuits/pixel.sp, ran through at tt and
ff_hot. It costs about 12 minutes for the 32 us idle run, and a change to the
design can bring the stall back.

Idle current at ff_hot is over its limit
----------------------------------------

The first cut draws 0.726 uA after the trip at ff_hot, against 0.5 uA
(power bench, schematic, code-250 photocurrent, code 251). Nearly all of it
comes from vddd: a run of the gate netlist alone at ff, 85 C and 1.32 V gave
0.39 uA of leakage with the clock stopped and 0.31 uA more with the clock
running into sg13g2_lgcp_1, whose clock inverters see the 1 ns edges. The
analog blocks draw 0.5 nA. The plan had budgeted 0.15 uA for leakage and
0.25 uA for the clock gate. This is the first recorded attempt on the row.
The counter's cell count (47 cells, 8 of them flip-flops) sets the leakage,
so the next attempts are a smaller counter netlist and a clock input that
stops toggling the gate's inverters once stop has been latched.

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
