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

doc/datasheet.rst is the user guide: pins, operating conditions, the start-up and calibration
sequence, results and the main curves.

Figures from the sign-off run on a clean clone of commit 508e22d (`.ci/run` on 8 cores with an
empty HOME), the worst over the corners (tt, ss_cold, ff_hot) and mismatch samples that each row
covers. In that run cendel_ota and cendel_trimdac were simulated from their extracted layouts
(Magic's extraction with fingers and resistor bars merged), and every other cell from its
schematic, so the source column says "extracted" for a row whose bench holds only drawn cells and
"schematic with extracted amplifier and trim DAC" otherwise. Model rows come from the real-number
model with parameters from block simulations made in the same run at the same corner, and its noise
is an estimate from .noise. Logic rows come from Icarus and from the kit's stock OpenROAD flow.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| amplifier DC gain over 1.6 V differential swing | at least 60 dB | 81.59 dB (79.90 dB on Magic's own netlist in the cendel_ota configuration) | ff_hot | schematic with extracted amplifier |
| phase margin, differential loop, both amplifiers (phase 2, hold, reset) | at least 55 deg | 70.13 deg | ff_hot | schematic with extracted amplifiers |
| phase margin, CMFB loop, both amplifiers (phase 2, hold, reset) | at least 55 deg | 87.37 deg | ff_hot | schematic with extracted amplifiers |
| first integrator settling to 0.1% | at most 150 ns | 89.08 ns | ss_cold, 1.75 V input common mode | schematic with extracted amplifier and trim DAC |
| trim DAC least step (monotonic) | at least 0 mV | 0.668 mV | tt, sample 1 | schematic with extracted amplifier and trim DAC |
| trim DAC largest step | at most 0.8 mV | 0.741 mV | ss_cold, sample 3 | schematic with extracted amplifier and trim DAC |
| trim reach below code 32 | at least 20 mV | 21.62 mV | ff_hot, sample 1 | schematic with extracted amplifier and trim DAC |
| trim reach above code 32 | at least 20 mV | 21.00 mV | ff_hot, sample 1 | schematic with extracted amplifier and trim DAC |
| residual offset at the code that calibration chooses | at most 1 mV (stretch 0.5 mV) | 0.472 mV | ff_hot, sample 4 | schematic with extracted amplifier and trim DAC, one ngspice run a sample, code chosen on the model |
| amplifier offset beside the input at code 32, before trim | reported | 0.01 to 4.52 mV | 15 samples | schematic with extracted amplifier and trim DAC |
| trim reference loop phase margin | at least 55 deg | 70.0 deg (66.37 deg on Magic's own netlist in the cendel_trimdac configuration) | ss_cold | schematic with extracted trim DAC |
| master bias start-up from its held zero-current state | at most 10 us | 0.436 us | ss_cold | schematic |
| first two SAR decisions in the right direction | 2 | 2 | all six corner and sample runs | schematic with extracted amplifier and trim DAC |
| cycles from reset release to the second decision | at most 200 | 194.41 | all six runs | schematic with extracted amplifier and trim DAC |
| whole-circuit conversion of 0.3 V at tt, error | at most 3 mV | 0.26 mV (code read back 32) | tt | schematic with extracted amplifier and trim DAC |
| analog supply current while converting | at most 800 uA | 483.0 uA | tt | schematic with extracted amplifier and trim DAC |
| model against transistors, 0.3 V at tt over 192 cycles | at most 2 mV | 0.39 mV (model 299.87 mV, transistors 300.26 mV) | tt | model and schematic with extracted amplifier and trim DAC |
| full calibration to cal_done | at most 1024 cycles | 994.75 | every corner | model |
| in-band SNDR at -6 dBFS | at least 76 dB (stretch 84 dB) | 80.40 dB (83.40 at tt, 84.29 at ss_cold) | ff_hot | model |
| logic bench around the model: failed checks | 0 | 0 of 2290 checks | one run | Icarus, rtl/cendel_cal.sv on the model's ideal loop |
| logic output bits unknown after reset | 0 | 0 | one run | Icarus |
| logic after routing: DRC, unrouted and antenna violations | 0 | 0 | one run | stock OpenROAD flow, 604 cells, 7840 um2 |
| logic worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 18.05 ns (the rst_n bound; clocked paths 165 ns) | slow | routed and extracted logic |
| logic worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.126 ns | fast | routed and extracted logic |

The same records with every noise source and error set to zero give 92.35, 92.59 and 93.78 dB at
tt, ss_cold and ff_hot (model), so the 84 dB stretch is missed at tt and ff_hot, where the
amplifier's flicker noise from .noise sets the figure. doc/cendel_spectrum.png is the ff_hot
record's spectrum from that run (`make datasheet`, model, 80.40 dB).

In their own configurations, in the same run, both drawn cells pass the kit's DRC with no error
and match their schematics in LVS. All four kinds of fault were caught: each configuration's layout
fault, the start-up fault, the circuit fault that moves the SNDR (the DAC's level +1 pass gate
without its PMOS: 37.06 dB at ss_cold) and the logic fault (the last step's rounding thresholds
truncated: 12 failed checks). The run ended SIGNOFF PASS on all three configurations, but it took
62.3 minutes on 8 cores (418 core-minutes of user time), over the 50 minutes that CI is held to.
signoff/pending lists that with its cause.

## Using it

You need the sign-off command `signoff`, which is installed on the design machines. It is the
project's sign-off: it runs the benches at every corner and mismatch seed and holds each figure to the
specification. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make tt` | the whole circuit at tt: mod_tt (0.3 V DC in bypass at code 32) and mod_run (reset release and two SAR steps) |
| `make corners` | the block benches at the three corners, while you design |
| `make ota_layout` | draws cendel_ota and cendel_trimdac in Magic (build/layout/) |
| `make sim_netlists` | extracts both drawn cells and merges their fingers and resistor bars for the whole-circuit runs (build/sim/) |
| `make trst` | the minimum reset time at ss_cold |
| `make model` | the model bench at tt, ss_cold and ff_hot: block simulations, the model's parameters, calibration and the -6 dBFS record |
| `make sndr` | the SNDR at each corner and the spectrum plot doc/cendel_spectrum.png |
| `make mc` | the trim bench over 30 mismatch samples at tt, and the spread of its rows |
| `make crossings` | each block's shortest bench at the four crossing corners of benches/crossings.toml |
| `make cal CODE=N` | the whole circuit at tt in bypass at code N with 0.3 V DC in: the DC error and the code read back from the trim pins |
| `make logic_fine` | the logic bench with its sweeps around the step-1 and step-2 trial codes in 1 uV steps, outside CI (CI runs them in 4 uV steps) |
| `make flow` | the calibration logic through the kit's stock OpenROAD flow, timed at the slow and fast corners, and doc/cendel_cal_routed.png |
| `make datasheet` | the datasheet's figures in doc/ from the last sign-off run (RUN=build/signoff by default; needs gnuplot) |
| `make check` | what CI runs: the logic and layouts built from source, the tests, and `signoff run` on every configuration in signoff/ |

Hold rst_n low for at least T_RST = 36 clock cycles (14.1 us at 2.56 MHz), with both clocks
running, after VDDA, VDDD and the reference's common mode are within 1% of their final values. The
trst bench measured 30.91 cycles at ss_cold, the slowest corner, and 16.91 and 25.91 cycles at the
two ss crossing corners (`make trst` and its crossing runs, schematic with the extracted amplifier
and trim DAC). The whole-circuit benches release reset at exactly T_RST.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one leaf cell a file, hand-written SPICE |
| cells/top/ | the parents cendel_int (both integrators), cendel_quant and cendel_core |
| benches/ | ngspice decks and the Tcl command benches; benches/lib holds the whole-circuit deck and the measurements |
| rtl/ | cendel_cal.sv, the calibration logic |
| model/ | cendel_mod.sv, the real-number model of the modulator in Icarus, and sndr.py, the in-band SNDR of a bitstream (Python with numpy, and matplotlib for the plot) |
| layout/ | the Magic scripts of the drawn cells, the PNG generator (layout_png.py CELL WIDTH), and the netlist reduction |
| flow/ | the OpenROAD configuration, constraints and flow script of the calibration logic, with its routed timing and plot scripts |
| signoff/ | the configurations (cendel, and one for each drawn cell), the copy of the locked limits, and pending |
| doc/ | the datasheet, the design review and the design notes; the datasheet's PNGs are made by `make datasheet` (doc/datasheet_plots.tcl) |
| tests/ | tests of the measurement code, the loop model and the netlist reduction; cases/ holds their inputs and faults/ the deliberate test bugs |
