Design review
=============

The architecture was reviewed before any circuit was designed, by working concrete cases through
it by hand and in an ideal difference-equation model of the loop. The table keeps each finding,
its failing case, the fix that the architecture now carries, and the test or run that covers it.
A test that does not exist yet is named with the work that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a1 = 1/2 the first integrator reaches 1.19 V differential at -6 dBFS, where an
       amplifier with 60 dB at 0.8 V but 50 dB at 1.2 V gives 75.9 dB SNDR.
     - serious
     - a1 = 1/4, c2 = 1 with a separate DAC branch b2 = 1/2 at the second integrator (same NTF).
     - Built into cells/top/cendel_int.spice (Cs1 = 1 pF, Ci1 = 4 pF, Cs2 = Ci2 = 0.5 pF,
       Cd2 = 0.25 pF). ota_dc prints the gain curve to 1.2 V (82.2 dB at 1.2 V at tt, schematic).
       The model's swing report comes with the model.
   * - R2
     - The SC CMFB node has no DC path, so .op, .dc, .ac and .noise rest on an arbitrary common
       mode.
     - serious
     - cendel_ota brings out cmfb. DC and AC figures come from the clocked state, with cmfb held
       through 1 Tohm at its clocked value and optran off.
     - ota_dc, ota_ac and trim print the output common mode beside their figures, and the design
       notes keep the holding traps that were met.
   * - R3
     - With L = 0.72 mV, 5% drift and 0.08 mV of carry DNL, the 31-to-32 step is 0.836 mV.
     - serious
     - L = 0.70 mV from the trim DAC's reference loop, drift within 3%, separate unit instances at
       the carries.
     - The trim bench sweeps 64 codes at every corner over five seeds and prints lsb_mv beside
       step_max_mv, in every sign-off run.
   * - R4
     - A binary SAR keeps a wrong early decision, ending at 0.935 mV for an offset of 12.455 mV.
     - moderate
     - The last step moves round(count/L) codes toward zero, at most three.
     - Built into rtl/cendel_cal.sv. The logic bench cases at 12.455 mV and 1.05 mV and the 1 uV
       sweep come with the logic bench.
   * - R5
     - Compensated for phase 2 alone, the margin falls to about 50 deg in hold and 46 deg in reset.
     - moderate
     - 60 deg in phase 2, hold and reset, differential and common mode.
     - ota_ac measures the three configurations and prints the least.
   * - R6
     - An input common mode of 1.55 V puts the first amplifier's inputs at 1.75 V, the PMOS pair's
       worst headroom at ss_cold.
     - moderate
     - Input common-mode range 1.55 to 1.75 V, the pair's n-well on its source.
     - ota_dc and settle run at both ends and print the worse.
   * - R7
     - Sampled amplifier noise folds into the band at about 15 times the 10 kHz integral.
     - moderate
     - The budget counts the folded noise, gm1 of at least 110 uS at 125 C.
     - The model's noise unit test comes with the model.
   * - R8
     - The 0.1 mV of offset that the bitstream sees and the DC measurement misses is not measured.
     - moderate
     - mod_run prints the bitstream offset minus the DC offset at code 32.
     - mod_run prints bitstream_offset_mv.
   * - R9
     - A whole-circuit run of about 500 devices over 250 cycles takes minutes, and a fault reruns
       its row at every corner.
     - note
     - At most one planted fault is judged on a mod_run row, and one tt mod_run is timed first.
     - The design notes record the time of one tt mod_run.
