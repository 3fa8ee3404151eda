Trimming a pixel
================

The comparator's trip point is set by the thresholds of its devices and by
its bias current, so it differs from pixel to pixel by about 3.9 mV sigma on
the extracted core. Each pixel has a 5-bit trim code (trim4 to trim0, static
3.3 V levels) that adds 0 to 31 units of about 36 nA to the 1.08 uA base
current of stage 1. The trip point rises with the code and never falls
between neighbouring codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Step, smallest to largest
   * - tt
     - 728.6 mV
     - 771.4 mV
     - 803.8 mV
     - 1.99 to 3.05 mV
   * - ss_cold
     - 804.3 mV
     - 844.2 mV
     - 874.4 mV
     - 1.86 to 2.84 mV
   * - ff_hot
     - 639.7 mV
     - 686.9 mV
     - 722.6 mV
     - 2.20 to 3.37 mV

These come from ``make trim-steps`` (doc/trim_steps_results.rst), a DC sweep
of the extracted core at every code without mismatch. The step is largest at
code 0 and shrinks as the code rises, because the stage-1 input device moves
towards strong inversion. The range of about 75 mV at tt covers the
untrimmed spread to more than 8 sigma either side of code 16.

Trimming on a chip
------------------

pd is not reachable from outside an array, so you trim through the code.
Trim at the supplies, temperature, reference current and clock of use,
because the code found is held at every other condition.

1. Set every pixel to code 16, the middle of the range.
2. Light the array evenly, at a level that gives codes near 200. The code
   moves by n / (V_PD0 - Vtrip) per volt of trip point, so one LSB is about
   8 mV of trip point at code 200 and a trim step is about 0.3 LSB. A
   brighter field gives less resolution.
3. Average each pixel's code over 16 frames, with the opening of reset moved
   by 1/16 of a clock period from one frame to the next. The code is the time
   to the trip rounded to whole periods, and stepping the phase spreads the
   rounding evenly, so the mean resolves about 1/16 LSB (0.5 mV).
4. Take the mean of the whole array at code 16 as the target.
5. For each pixel, search the code by bisection: a higher trim code raises
   the trip point and so lowers the pixel's code. Five steps bracket the
   target between two neighbouring codes. Keep the one whose mean code lies
   nearer the target, and store it in the pixel's trim storage, which is
   outside this IP.

A pixel whose target lies beyond code 0 or 31 keeps the end code and should be
listed, since its trip point lies more than about 32 mV from the target.

Note that a flat-field trim corrects the whole code offset at the trim level,
which includes the spread of V_PD0 (the reset device's threshold) and of C_D
as well as that of the trip point. A C_D or responsivity error is a gain
error, so it is corrected exactly only at the light level of the trim. Trim
at the level where uniformity matters most.

The held code drifts with temperature, because the trim step grows with
temperature while threshold mismatch does not. On the extracted core the
trimmed sigma grows from 0.74 mV at tt to 0.92 mV at ff_hot (85 C).

What the trim bench does
------------------------

benches/trim.py runs once for each of 30 fixed-seed mismatch samples of the
extracted core, at each corner:

1. It rebuilds the typical header of its own sample (tt models, 27 C, 3.3 V,
   the same seed) and one without mismatch.
2. The target is the trip point at code 16 without mismatch at typical
   (771.4 mV). The codes found in the last CI run lie between 13 and 20.
3. The search (balpix.trimsearch) bisects the codes with DC sweeps of the
   sample at typical, holding the latch cleared and the reset device off,
   and keeps the nearer of the two codes that bracket the target. It takes
   seven sweeps, the two end codes and five bisection steps. A target
   outside the range gives the end code with
   code_clamped set.
4. The bench holds that code and measures the trip point at its own corner,
   with code 16 beside it as the untrimmed figure.

The trip point is the input at which out crosses vdda/2, and each sweep
drives the input through 1 kOhm from a source whose current at the trip is
printed (about 2 fA). signoff takes the sigma of the 30 trimmed trip points
at each corner for the trim_sigma row (at most 3 mV) and prints the
untrimmed sigma.

The bench trims the trip point alone, which is what the specification's row
holds. The spread of the mid-scale code, with each sample's reset level and
trimmed trip point, is the code_spread row of the spread bench.
