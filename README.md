# balpix

balpix is a digital pixel for an IHP SG13G2 imaging chip. The photodiode is reset to about 2.4 V and then discharged by its photocurrent. A two-stage current-biased inverter comparator watches the node, and when it falls below the trip point a 3.3 V latch powers the comparator down and stops an 8-bit counter that has counted a 10 MHz clock since reset opened. Bright pixels give small codes:

    n = (V_PD0 - Vtrip) C_D fclk / I_D

The comparator is the simplified design of the published 0.35 um digital pixel, kept for its area. Its trip point, set by thresholds and bias current, is trimmed per pixel through the stage-1 bias current by a 5-bit binary-weighted PMOS mirror, which holds the pixel-to-pixel spread of the trip point to about 1 mV sigma. The analog path uses sg13_hv devices at 3.3 V and the counter is sg13g2_stdcell logic at 1.2 V.

```
            vdda                                                  vddd
             |                                                      |
 rst ---> pd_reset                                                  |
             |                                                      |
 I_D, C_D == pd ---> comparator --out--> stop_latch --done--> level_shifter --stop--> counter ---> q[7:0]
 (bench)             ^  ^   ^  x1          |  pdn                                     ^   ^
                     |  |   +--------------+-> power-down                            clk rst_n
 iref, trim[4:0] --> bias_mirror (base + 1, 2, 4, 8, 16 units, cascode onto x1)
```

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas from the kit's models and estimated wire loads), simulated by `signoff run signoff/balpix.toml`, the run that CI makes. The layout is not drawn yet, so no figure comes from an extracted layout, and the rows that the specification judges on the extracted core are held to the schematic for now.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion error, three photocurrents, trim codes 0 and 31 | 2 LSB at tt, 3 LSB at every corner | 1.36 LSB | 1.32 LSB | 0.43 LSB | met |
| Trip-point sigma after trim, 30 samples | 3 mV (stretch 1.5 mV) | 0.69 mV | 0.65 mV | 0.98 mV | met |
| Trip-point sigma before trim, 30 samples | printed | 4.39 mV | 4.40 mV | 4.38 mV | printed |
| Comparator DC gain, least over 32 codes | at least 1000 V/V | 6047 V/V | 6891 V/V | 4594 V/V | met |
| Trip-point shift with the 3.3 V supply, code 16 | 40 mV/V | 1.0 mV/V | 1.4 mV/V | 0.8 mV/V | met |
| Mean power, mid-scale conversion (code 130) | 25 uW | 10.55 uW (7.15 analog, 3.40 logic) | | | met |
| Current after the trip, clock running into the gate | 0.5 uA at ff_hot | | | 0.726 uA (0.0005 vdda, 0.726 vddd) | missed, pending |
| Model agreement and INL | 2 LSB, 1 LSB | | | | model not built |

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Vtrip over the trim range | 729 to 804 mV | 804 to 874 mV | 640 to 723 mV |
| Trim step at code 0, at code 16 | 3.0, 2.3 mV | 2.8, 2.2 mV | 3.4, 2.6 mV |
| V_PD0, code 24 (the lowest) | 2.351 V | 1.989 V | 2.723 V |
| Delay from the Vtrip crossing to done, code 232, trim code 0 and 31 | 73, 45 ns | 82, 50 ns | 58, 29 ns |
| Bias recovery after rst, longest | 558 ns | 590 ns | 523 ns |
| C_D, trim code 0 | 63.9 fF | 63.1 fF | 64.8 fF |

The conversion bench reads each run's own V_PD0, Vtrip and C_D at its corner. I_D is the whole current that discharges pd: the photocurrent plus the dark current of the bench photodiode (the kit's 8 x 8 um dantenna leaks 119 pA at 27 C and 439 pA at 85 C), which the bench measures against pd's voltage and averages along each run. Against the photocurrent alone the worst error is 7 LSB at tt and 24 LSB at ff_hot (error_photocurrent_lsb). Dark-current compensation is outside this IP.

## Running it

On a fresh machine with the IHP SG13G2 kit in `$PDK_ROOT` (default /opt/pdk):

    make run     # Python environment, counter views, one whole-pixel conversion at typical
    make test    # unit tests, then signoff run on every configuration in signoff/

`make run` prints each code with its formula value, V_PD0 and delay from the Vtrip crossing to done. `make test` is what CI runs (.ci/run), and its last run on a clean clone took 16 minutes (971 s) on 8 cores.

The project needs these tools on the machine: ngspice 45 with the kit's OSDI models, Verilator (through ngspice's vlnggen) for the counter in d_cosim, Yosys for the counter's gate netlist, Python 3 with numpy, scipy and pytest (installed into .venv by make), and `signoff`, the sign-off command, which runs every bench at every corner and holds each figure to the specification's locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| pd_reset | circuits/pd_reset.sp | pd rst vdda vss |
| comparator | circuits/comparator.sp | vin x1 vbp vcp pdn out vdda vss |
| bias_mirror | circuits/bias_mirror.sp | iref trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss |
| stop_latch | circuits/stop_latch.sp | set_n rst done pdn vdda vss |
| level_shifter | circuits/level_shifter.sp | done stop vdda vddd vss |
| counter | rtl/counter.sv | clk rst_n stop q[7:0] |
| pixel | circuits/pixel.sp | vdda vddd vss pd rst rst_n clk iref trim4..trim0 q0..q7 done |

circuits/pixel.sp also holds comparator_core (comparator, bias_mirror and stop_latch with the wires between them), which the DC benches load. It includes no leaf cell, so the benches get the leaves from the sign-off tool. The counter is simulated through d_cosim with Verilator (circuits/counter_cosim.sp) in the conversion bench, and as its sg13g2_stdcell gate netlist (build/counter_gates.sp, written by Yosys at build time) in the power bench.

## Operation

rst high for 200 ns pulls pd up through the soft-reset NMOS, clears the reset-dominant latch and holds the counter through rst_n. Reset opens on a falling clock edge, so the code is the time to the trip rounded to the nearest count. When pd falls below Vtrip, x1 rises, out falls and sets the latch. done goes high, the level shifter raises stop at 1.2 V, and the counter's clock gate (sg13g2_lgcp_1) closes. The count is kept in Gray code, so a stop that lands on a clock edge gives n or n + 1, and it is decoded to binary on q. It saturates at 255.

In power-down (pdn high) x1 is clamped to vss, out to vdda, vbp is pulled to vdda and the reference branch is opened in series, so the comparator and iref draw nothing. The bias recovers within 0.6 us after rst, well before the earliest trip at code 16 (1.6 us).

The trim code is static. Code 16 sits mid-range, each code adds 36 nA to the 1.08 uA base, and the trip point rises by 3.0 mV per code at code 0 and 2.3 mV at code 16, over 75 mV in all at tt. The trim bench finds each sample's nearest code at typical by binary search, holds it and measures at its own corner. The target is the mismatch-free trip point at code 16 at typical.

## Benches

| Bench | Kind | Figures |
|---|---|---|
| conversion | benches/conversion.py | error_lsb, each run's code, formula value, V_PD0, I_D, delay to done, stop in reset and after done, bias recovery |
| trim | benches/trim.py, one mismatch sample a run | vtrip_untrimmed_mv, vtrip_trimmed_mv, code |
| gain | benches/gain.sp, rst high | gain_min over 32 codes, trim steps, done_max |
| psr | benches/psr.sp, rst high | vtrip_shift_mv_per_v |
| power | benches/power.sp, gate-level counter | conversion_power_uw with analog and logic apart, power_code, idle_current_ua with each supply apart |

Every bench drives its controls through 1 kOhm with 1 ns edges, takes the reference current from an NMOS mirror with real compliance, and loads each block with the next one. The power deck measures the conversion power at typical and the idle current at ff_hot only, because its gate-level runs take many minutes. The design review and its status are in doc/design_review.rst, and the design failures met so far in doc/design_notes.rst.

## Not built yet

The core layout, the real-number model, the spread bench, the counter's self-checking bench, reset test and flow, and the planted faults are still to come. Each stands in signoff/pending with its reason.
