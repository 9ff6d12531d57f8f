Design notes
============

Each design failure met on the way is kept here with its cause and fix. Figures come from schematic
simulations in ngspice at the corner named.

Comparator output latch never toggled
-------------------------------------

The first cendel_comp fed a NAND SR latch straight from the StrongARM's regeneration nodes. The
latch's input load depended on its own state, which acted as hysteresis, and the output never
toggled at 1 mV overdrive. Matched inverters now buffer both regeneration nodes, and the latch is a
NOR latch. It toggles at 1 mV overdrive at tt, ss_cold and ff_hot, deciding in under 1 ns.

Comparator offset spread
------------------------

With 6 um by 1 um input pairs, two mismatch seeds at tt gave -4.5 mV and -10.5 mV, which is too
wide for 20 mV at three sigma. The planned fix is input pairs of about four times the area. It is
not applied yet, and the comparator has no bench of its own yet.

Switch on-resistance
--------------------

A transmission gate of 4 um NMOS and 8 um PMOS gave 460 to 1200 ohm over 0.8 to 2.5 V, too slow for
Cs1 = 1 pF in a 190 ns phase with margin. At 10 um and 20 um it gives 165 to 490 ohm over the
corners, a time constant under 0.5 ns.

Ladder resistance
-----------------

A first ladder of four 2.6 kohm sections drew far more than the 12 uA that the reference allows.
It is now 16 equal rppd units of 7.3 kohm, 116 kohm in all, 10.3 uA at tt.

Whole-circuit run time
----------------------

No tt mod_run has run yet, because cendel_ota, cendel_bias, cendel_trimdac and cendel_lsup are not
finished. Its time is recorded here once it has run.

Amplifier first cut
-------------------

The first cendel_ota biases up in a clocked transient at tt (3.3 V, 2 pF per output, no feedback):
the outputs sit at 1.642 V against VCM, and the amplifier draws 249.8 uA, at its 250 uA budget. Two
faults are known and not fixed yet. The current has no margin because the second stage takes
2 x 60 uA, so it is to drop to 2 x 50 uA with the non-dominant pole checked again. The fold nodes sit
at 0.16 V, which leaves the 40 uA sinks near triode, because the cascode bias diode sets the cascode
gates too low; a narrower diode is to lift them to about 0.3 V. Its gain, phase margins and gm1 are
not measured yet, because ota_dc and ota_ac are not written.

Start-up figure to check
------------------------

The startup bench reports t_start_us = 0 at tt, ss_cold and ff_hot, because the core starts during
the 5 us ramp, before the supply reaches 90%. The figure is clipped at zero. The bench also prints
t_half_from_zero_us, which is 2.51 us at tt, so the start is seen. A faster ramp is needed before
the figure says much, and the zero-current state without the start-up devices is not checked yet.

Bias current spread
-------------------

The constant-gm core in strong inversion gives 10.19 uA on ib_ota1 at tt, 7.13 uA at ss_cold and
15.59 uA at ff_hot, and the bias draws 70.4 uA at ff_hot against its 60 uA budget (46.3 uA at tt).
Both R_B and the mobility move the current of a strong-inversion core. A first try with
R_B = 4.7 kohm gave 81 uA a branch for the same reason. The fix is a lower core current, or wider
core devices in weak inversion. The core's W per uA must then follow the amplifier's input pair,
whose present density gives less gm1 than the 300 uS aimed at.
