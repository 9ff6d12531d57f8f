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

The first startup bench reports t_start_us = 0.0 at tt, so the bias current is already within 5% of
its final value when the supply ramp passes 90%. The row is met on that figure, but a bias that
tracks a 5 us ramp this closely needs a look at the waveform and at a faster ramp before the figure
is trusted.
