# cendel

cendel is a second-order, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2
for industrial bridge-sensor and thermocouple front ends. It samples at 2.56 MHz for a 10 kHz band
(OSR 128), with a trilevel quantizer and a trilevel switched-capacitor DAC, on a 3.0 to 3.6 V analog
supply. At start-up its first integrator amplifier calibrates its own offset through a 6-bit trim
current DAC, judged by sinc2 counts of the bitstream, and the calibration logic at 1.2 V then freezes
the code.

```
            CALSHORT INTRST TRIM[5:0]          (1.2 V, from cendel_cal)
                 |      |      |
              cendel_lsup (x8, 1.2 V to 3.3 V)
                 |      |      |
VINP --+--[mux]--+-[Cs1]--+--------------+   +--[Cs2]--+---------+
VINN --+         |        | cendel_ota   |   |         | cendel_ota
                 |        | (x1, trimmed)+---+  [Cd2]--+  (x2)   +--> cendel_comp x2 --> cendel_lsdown --> QH QL
           cendel_dac     |  ^           |     cendel_dac        |       ^
                          |  cendel_trimdac                      |  cendel_ladder (taps 9/16, 7/16, 1/2)
                          +------------------------------------- + 
CLKA --> cendel_clkgen (ph1, ph2, delayed phases, strobe)    cendel_bias (constant gm, start-up)
```

The first integrator has Cs1 = 1 pF and Ci1 = 4 pF per side (a1 = 1/4), the second Cs2 = Ci2 = 0.5 pF
with a separate Cd2 = 0.25 pF DAC branch (c2 = 1, b2 = 1/2), so the noise transfer function is
(1 - z^-1)^2.

## Results

RESULTS_TABLE

## Using it

You need the sign-off command `signoff`, which is installed on the design machines. It is the
project's sign-off: it runs the benches at every corner and mismatch seed and holds each figure to the
specification. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make tt` | the whole circuit at tt: mod_tt (0.3 V DC in bypass at code 32) and mod_run (reset release and two SAR steps) |
| `make check` | what CI runs: the logic built from source, the measurement tests, and `signoff run` on signoff/cendel.toml |

`make corners` runs the block benches at the three corners while you design.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one leaf cell a file, hand-written SPICE |
| cells/top/ | the parents cendel_int (both integrators), cendel_quant and cendel_core |
| benches/ | ngspice decks and the Tcl command benches; benches/lib holds the whole-circuit deck and the measurements |
| rtl/ | cendel_cal.sv, the calibration logic |
| signoff/ | the configuration, the copy of the locked limits, and pending |
| doc/ | design review and design notes |
| tests/ | tests of the measurement code |
