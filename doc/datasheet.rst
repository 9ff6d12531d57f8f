cendel
======

cendel is a second-order, fully differential switched-capacitor delta-sigma modulator on IHP
SG13G2 for bridge-sensor and thermocouple front ends. It samples at 2.56 MHz for a 10 kHz band
(OSR 128) and gives a trilevel bitstream. The analog core runs from 3.0 to 3.6 V and the
calibration logic from 1.2 V. At start-up the first integrator's amplifier trims its own offset
through a 6-bit current DAC, so the residual input offset stays within 1 mV from -40 to 125 C
without a chopper.

The loop has two delaying integrators with a noise transfer function of (1 - z^-1)^2. The first
has Cs1 = 1 pF and Ci1 = 4 pF per side, the second Cs2 = Ci2 = 0.5 pF with a separate 0.25 pF DAC
branch. Two StrongARM comparators at +-Vref/8 make the trilevel quantizer, and a trilevel
switched-capacitor DAC feeds both integrators.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply, 3.0 to 3.6 V
   * - VDDD, VSSD
     - supply
     - logic supply, 1.08 to 1.32 V
   * - VINP, VINN
     - analog in
     - differential input, common mode 1.55 to 1.75 V
   * - REFP, REFN
     - analog in
     - reference, 2.25 V and 1.05 V (1.2 V differential), with 100 nF between the pins off chip
   * - CLKA
     - in, 3.3 V
     - sampling clock, 2.56 MHz, 50% duty
   * - clk
     - in, 1.2 V
     - logic clock (CLKD), the same clock in phase with CLKA
   * - rst_n
     - in, 1.2 V
     - asynchronous reset, low active
   * - bypass
     - in, 1.2 V
     - skip calibration and use code_in, read at reset release
   * - code_in[5:0]
     - in, 1.2 V
     - trim code for bypass
   * - dout[1:0]
     - out, 1.2 V
     - bitstream, sampled on the falling edge of clk (11 is +1, 01 is 0, 00 is -1)
   * - cal_done
     - out, 1.2 V
     - high once the trim code is frozen
   * - trim[5:0]
     - out, 1.2 V
     - trim code in force, for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typ
     - Max
   * - VDDA (V)
     - 3.0
     - 3.3
     - 3.6
   * - VDDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - Clock (MHz)
     - 
     - 2.56
     - 
   * - Differential input, full scale (V)
     - -1.2
     - 
     - 1.2
   * - Stable DC input (V)
     - -1.1
     - 
     - 1.1
   * - Input common mode (V)
     - 1.55
     - 
     - 1.75
   * - Source impedance of each input (kohm)
     - 
     - 1
     - 

Start-up and calibration
------------------------

Hold rst_n low, with both clocks running, for at least T_RST = 36 clock cycles (14.1 us) after
VDDA, VDDD and the reference's common mode are within 1% of their final values. In reset the
trim code is 32, both integrators are shorted and the inputs are disconnected, so the bias, the
common-mode voltage and both common-mode feedback loops can settle. The slowest of them, the
common-mode voltage at ss_cold, needed 30.91 cycles.

After the release the reset passes a two-stage synchroniser, and the logic runs six
successive-approximation steps on the trim code with the inputs still shorted. Each step waits
four cycles and then judges the sign of a sinc2 count of the bitstream. The first two steps use
a window of M = 46 (96 cycles each) and the last four M = 98 (200 cycles each). The last step
moves the code by round(count/L) toward zero, at most three codes, which repairs a wrong early
decision. The code is then frozen, the inputs are connected and cal_done rises, 995 cycles
(389 us) after the release. The loop starts converting from the state that calibration left, so
the decimation filter should discard its first output word after cal_done.

With bypass high at the release, the logic loads code_in, connects the inputs and asserts
cal_done without a search. ``make cal CODE=N`` runs the whole circuit at tt in bypass at code N.

Results
-------

Every figure below comes from the sign-off run on a clean clone of commit 508e22d, except T_RST,
which comes from ``make trst`` and its runs at two crossing corners on the same cells. A figure is
the worst over tt (27 C, 3.3 V), ss_cold (-40 C, 3.0 V) and ff_hot (125 C, 3.6 V) and, where a row
has them, over five mismatch samples a corner. "Extracted" means Magic's extraction of the drawn
amplifier or trim DAC alone, "schematic, extracted amplifier and trim DAC" a larger circuit with
those two cells extracted and the others from their schematics. Model figures come from the
real-number model with parameters from block simulations at the same corner, and its noise is an
estimate from .noise.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 16 20

   * - Parameter
     - Condition
     - Limit
     - Result
     - Source
   * - Residual input offset after calibration
     - worst corner and sample (ff_hot, sample 4)
     - at most 1 mV
     - 0.472 mV
     - schematic, extracted amplifier and trim DAC
   * - Input offset before calibration, code 32
     - 15 samples
     - reported
     - 0.01 to 4.52 mV
     - schematic, extracted amplifier and trim DAC
   * - Trim step, least (monotonic)
     - tt, sample 1
     - at least 0 mV
     - 0.668 mV
     - schematic, extracted amplifier and trim DAC
   * - Trim step, largest
     - ss_cold, sample 3
     - at most 0.8 mV
     - 0.741 mV
     - schematic, extracted amplifier and trim DAC
   * - Trim reach below and above code 32
     - ff_hot, sample 1
     - at least 20 mV
     - 21.62 and 21.00 mV
     - schematic, extracted amplifier and trim DAC
   * - In-band SNDR at -6 dBFS
     - ff_hot (83.40 dB at tt, 84.29 dB at ss_cold)
     - at least 76 dB
     - 80.40 dB
     - model
   * - Calibration time, reset release to cal_done
     - every corner
     - at most 1024 cycles
     - 994.75 cycles
     - model
   * - First two SAR decisions
     - all six corner and sample runs
     - 2 in the right direction, within 200 cycles
     - 2, after 194.41 cycles
     - schematic, extracted amplifier and trim DAC
   * - DC conversion of 0.3 V in bypass at code 32
     - tt
     - error at most 3 mV
     - 0.26 mV
     - schematic, extracted amplifier and trim DAC
   * - Model against transistors, 0.3 V over 192 cycles
     - tt
     - at most 2 mV
     - 0.39 mV
     - model and schematic
   * - Analog supply current
     - tt, converting
     - at most 800 uA
     - 483.0 uA
     - schematic, extracted amplifier and trim DAC
   * - Amplifier DC gain over 1.6 V differential swing
     - ff_hot
     - at least 60 dB
     - 79.90 dB
     - extracted
   * - Phase margin, differential and common-mode loops
     - ff_hot, both amplifiers, three configurations
     - at least 55 deg
     - 70.13 and 87.37 deg
     - schematic, extracted amplifier
   * - First integrator settling to 0.1%
     - ss_cold, 3.0 V
     - at most 150 ns
     - 89.08 ns
     - schematic, extracted amplifier and trim DAC
   * - Trim DAC reference loop phase margin
     - ss_cold
     - at least 55 deg
     - 66.37 deg
     - extracted
   * - Master bias start-up
     - ss_cold
     - at most 10 us
     - 0.436 us
     - schematic
   * - Minimum reset time T_RST
     - ss_cold, and two ss crossing corners
     - 36 cycles given
     - 30.91 cycles (16.91 and 25.91)
     - schematic, extracted amplifier and trim DAC
   * - Logic bench, failed checks
     - Icarus, ideal loop
     - 0
     - 0 of 2290
     - logic on the model
   * - Logic outputs unknown after reset
     - Icarus
     - 0
     - 0
     - logic
   * - Logic after routing, violations
     - stock OpenROAD flow
     - 0
     - 0 (604 cells, 7840 um2)
     - routed logic
   * - Logic setup and hold slack
     - slow and fast corners, 5% derate
     - at least 0 ns
     - 18.05 and 0.126 ns
     - routed and extracted logic

Curves
------

.. figure:: cendel_spectrum.png

   Output spectrum at -6 dBFS, ff_hot, the corner with the lowest SNDR (model, 80.40 dB,
   65536 symbols).

.. figure:: cendel_trim_transfer.png

   Input offset of the first amplifier against the trim code, first mismatch sample at each
   corner (schematic, extracted amplifier and trim DAC).

.. figure:: cendel_ota_gain.png

   DC gain of the amplifier against its differential output, the lower of the two input
   common modes (extracted).

.. figure:: cendel_ota_layout.png

   Drawn amplifier cendel_ota, with the common-centroid input pair (19906 um2).

.. figure:: cendel_trimdac_layout.png

   Drawn trim DAC cendel_trimdac with its reference current loop (26394 um2).

.. figure:: cendel_cal_routed.png

   Calibration logic after the stock OpenROAD flow (604 cells, 7840 um2 of cells).

The figures are generated by ``make datasheet`` from the last sign-off run's folders
(doc/datasheet_plots.tcl, with gnuplot).
