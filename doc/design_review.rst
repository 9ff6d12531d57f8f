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

Review of the first circuit
---------------------------

The first circuit was read and measured as a whole. Each finding is kept below with the repair that
the circuit or its benches now carry, and the test or run that covers it. Figures are from the
schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The d_cosim input vector listed the code bits from bit 0, and the Icarus shim takes the first
       node as the most significant bit, so bypass at code 32 would have loaded code 1.
     - serious
     - The vector lists bit 5 first.
     - mod_tt prints code_read (32 at tt) and mod_run code_at_release (32 in every run). The
       logic bench's bypass check comes with the logic bench.
   * - L2
     - The whole circuit cost about 26 s a clock cycle, so the whole-circuit benches could not
       finish in CI.
     - serious
     - Leaner clock generator, ``xtrtol=7 rshunt=1e12 method=trap``, a 5 ns step cap and KLU, each
       checked against the slow settings on the same 40 cycles; run lengths cut to T_RST and what
       the rows need. Later a clock generator with fewer gate stages (58 MOS against 78).
     - The design notes record each check and each CI's time. Looser solver settings (reltol 3e-4,
       chgtol 1e-13 with KLU or Sparse) stalled at clock edges and are not used. The clean-clone
       run of commit 6e31c63 took 49.5 minutes on 8 cores, with mod_run at about 7.2 s a cycle on
       the extracted amplifier and trim DAC.
   * - L3
     - At the start of phase 2, x1 steps the wrong way before it settles.
     - moderate
     - Repaired. The bottom-plate step's charge through Cs1 moved the amplifier's inputs by 0.84 V
       differentially. The first DAC now feeds Cs1 through 10 kohm, bypassed 15 to 25 ns later
       (design notes).
     - settle prints x1_phase2_high_mv and x1_phase2_low_mv beside t_settle_ns. At ss_cold x1
       went from -150 mV to +568 mV before settling at -610 mV in 78.9 ns (clean-clone run of
       commit 009d210), and after the repair from -150 mV to +48 mV before settling at -600 mV in
       89.2 ns (clean-clone run of commit 0e587d3), both on the extracted amplifier and trim DAC.
   * - L4
     - The CMFB loop had 51 to 53 deg of phase margin.
     - moderate
     - 0.1 pF across each averaging resistor and 0.94 pF from cmfb to vdda.
     - ota_ac's pm_cm_deg, 87.4 deg worst (ff_hot, extracted amplifier).
   * - L5
     - The fold sinks sat at the edge of triode, and one amplifier drew 254 uA at tt.
     - moderate
     - The cascode gate comes from a gate-voltage multiplier, and the bias core shares the input
       pair's density.
     - ota_dc prints the amplifier's current (215.8 uA at tt), and ota_op prints every device's
       saturation margin on the schematic (least 122 mV, fold sinks at ff_hot), because device
       names are lost in the extracted netlist.
   * - L6
     - The startup bench's figure was clipped at zero and would pass with no start-up path.
     - moderate
     - startup holds both core gates at their off rails with the supply up and times the start
       from the release.
     - The fault tests/faults/bias_no_startup.patch deletes the kick device, and bias_startup
       fails at every corner (20, 20 and 13.3 us against 10 us).
   * - L7
     - VCM and the integrators' common modes settled only around cycle 22 while reset released at
       cycle 24.25, a value chosen by eye.
     - moderate
     - T_RST of 36 cycles from settled supplies, from the trst bench at ss_cold (31.9 cycles
       measured).
     - mod_run and mod_tt release reset at exactly T_RST at every corner. The trst bench gave
       15.9 cycles at ss 3.6 V -40 C and 25.9 cycles with bcs passives at ss 3.0 V -40 C.
   * - L8
     - signoff/pending named missing parts only inside reasons.
     - minor
     - One row without a colon for each part and make target not built.
     - signoff/pending.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A reversed trim polarity in the core makes every decision look right while the code runs to
       the end of its range.
     - The architecture states that raising the code lowers the offset beside u. mod_run holds
       every trial code after the run and counts a decision only when the offset at the code in
       force lay inside the step's bound or the move shifted the offset against its sign.
     - mod_run's sar_correct. The same reversal was found and fixed in the circuit (design notes,
       trim current on the wrong side of the first amplifier).
   * - 2
     - With no minimum reset time, an early release miscalibrates and still asserts cal_done.
     - T_RST = 36 cycles, measured at ss_cold by the trst bench.
     - mod_run releases reset at exactly T_RST.
   * - 3
     - The residual offset row left out the modulator's own offset.
     - The trim bench measures x1's drift per cycle in the clocked first integrator with its inputs
       shorted, at codes 24 and 40, level 0 alone and the outer levels as a back-to-back pair, and
       fits g and the three per-level own offsets against the amplifier's offset read in the same
       run. rtl/cendel_cal.sv then chooses the code in Icarus on a loop model fed by the sample's
       64 offsets times g, with the own offsets as errors of the DAC levels.
     - trim prints residual_mv (the row), total_mv, g, own_zero_mv, own_plus_mv, own_minus_mv,
       cal_code and cal_cycles_loop. The own offset reached 0.31 mV in one sample, over its 0.1 mV
       budget, and calibration leaves it in residual_mv (design notes).

Cases from the review of the drawn core
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The own offset and the 64 offsets against code came from two ngspice runs, so
       residual_offset mixed two mismatch draws of one sample.
     - moderate
     - One run on the same instances: the own-offset plan, then int_rst held with the clock
       stopped and the codes stepped, x1 read in the hold (benches/lib/trimrun.tcl).
     - trim at every corner and sample. The hold and the sweep agree within 6.3 uV at codes 24
       and 40 over 15 samples (design notes, trim bench from one mismatch draw).
   * - M2
     - The own-offset deck drove the integrator from bench phases with tt timing at every corner.
     - moderate
     - The trim run takes its phases from cendel_clkgen with CLKA through its pin.
     - trim at tt, ss_cold and ff_hot, five samples each, every row met.
   * - M3
     - T_RST rests on a trst run made before the drawn cells and the resized bias.
     - minor
     - trst rerun on the current cells (extracted amplifier and trim DAC): 30.91 cycles at ss_cold,
       16.91 and 25.91 at the two ss crossings, all inside T_RST = 36, which stays.
     - make trst, and the same bench at ss_hv_cold and ss_passive_bcs from benches/crossings.toml
       (design notes, Minimum reset time).
   * - M4
     - ota_dc and ota_gain bisect the cmfb hold within 50 mV without checking for a failed op or a
       missed bracket.
     - minor
     - ota_dc and ota_gain bisect the hold within 2 mV, read both ends first, and count a failed
       op, an unbracketed hold or a reading outside the bracket as a miss that sets gain_min_db
       to 0.
     - ota_dc and ota_gain (extracted amplifier) at tt, ss_cold, ff_hot and the four crossings:
       every hold within 0.05 mV, no miss, gains as before (design notes, Crossing corners).
   * - M5
     - No bench showed the second integrator's amplifier stable.
     - moderate
     - ota_ac holds the second amplifier too, with both comparators and the ladder on its outputs
       and no trim current, in phase 2, hold and reset.
     - ota_ac's pm_dm_deg and pm_cm_deg are the least over both amplifiers and print the second
       amplifier's own least (pm_dm_second_deg, pm_cm_second_deg).
