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
wide for 20 mV at three sigma. The pairs are now 24 um by 1 um, four times the area, and the latch
devices 1 um long. The comparator still has no bench of its own, so its offset over seeds is not
yet recorded here.

Switch on-resistance
--------------------

A transmission gate of 4 um NMOS and 8 um PMOS gave 460 to 1200 ohm over 0.8 to 2.5 V, too slow for
Cs1 = 1 pF in a 190 ns phase with margin. At 10 um and 20 um it gives 165 to 490 ohm over the
corners, a time constant under 0.5 ns.

Ladder resistance
-----------------

A first ladder of four 2.6 kohm sections drew far more than the 12 uA that the reference allows.
It is now 16 equal rppd units of 7.3 kohm, 116 kohm in all, 10.3 uA at tt.

Start-up figure clipped at zero
-------------------------------

The first startup bench timed the bias from a 5 us supply ramp and reported t_start_us = 0 at tt,
ss_cold and ff_hot, because the core started by coupling during the ramp, before the supply reached
90%. It would have passed with the start-up device removed.

The bench now holds both core gates at their off rails (ng at vssa, pg at vdda) with bench switches
until 10 us, long after the supply is up, and times the start from the release. With the kick device
the current is within 5% in 51, 49 and 50 ns at tt, ss_cold and ff_hot (held current 0.25 nA, 2 pA
and 0.4 nA). With the kick device deleted (the fault tests/faults/bias_no_startup.patch) the core
stays at 63 pA at tt and 2 pA at ss_cold for the whole 20 us window, and leakage alone starts it
after 13.3 us at ff_hot, so the row fails at every corner (``signoff sim ... startup`` on a patched
copy, schematic). A core that ends below 1 uA gets the 20 us window as its figure.

Bias current spread
-------------------

The first constant-gm core ran in strong inversion at 1 um/uA with L = 1 um, while the input pair
runs at 2.4 um/uA with L = 0.6 um, so gm1 did not follow 1/R_B. It gave 7.13 uA on ib_ota1 at
ss_cold and 15.59 uA at ff_hot and drew 70.4 uA at ff_hot against its 60 uA budget. The core PMOS is
now one finger of the pair (10 um by 0.6 um at 4.2 uA), R_B is 2 um by 196 um, and the outputs
mirror 2.4 times. ib_ota1 is 10.09 uA at tt, 7.20 uA at ss_cold and 14.91 uA at ff_hot, the bias
draws 34.3, 24.7 and 50.2 uA, and gm1 per input device is 312.4, 281.3 and 341.4 uS (ota_dc and
startup, schematic). The core was later made larger for matching (see Trim LSB spread).

Amplifier fold nodes and cascodes
---------------------------------

The first cut set the NMOS cascode gates from a diode, which left the fold sinks at 161 mV of vds
against 164 mV of vdsat at tt. The diode suggested in review (1 um by 4 um) lifted the fold nodes to
0.57 V at ff_hot and pushed the NMOS cascodes 112 mV into triode there. The cascode gate now comes
from a gate-voltage multiplier (an NMOS with an rppd divider of about 1.65 Mohm), which keeps the
fold nodes near half the sink gate voltage at every corner (0.40, 0.37 and 0.34 V at ss_cold, tt
and ff_hot). The least saturation margin printed by ota_dc is 268, 209 and 121 mV.

Amplifier CMFB margin
---------------------

The CMFB loop had 50 deg of phase margin with a 4.4 dB plateau above its crossover at tt, set by
the pole of the 500 kohm first-stage averaging resistors. A 0.1 pF capacitor across each of them
removes that pole, and 0.94 pF from cmfb to vdda lowers the loop gain. pm_cm_deg is now 91.2,
93.1 and 88.6 deg at tt, ss_cold and ff_hot, the least of phase 2, hold and reset (ota_ac,
schematic). The nulling resistors grew from 8 um to 12 um, which lifted the reset configuration's
differential margin at ff_hot from 61 to 71 deg.

Holding the CMFB node in DC and AC benches
------------------------------------------

Three traps were met while holding cmfb at its clocked value. First, ``.option optran 0 0 0`` did
not stop ngspice 45 from falling back to a transient operating point, so ota_dc and ota_ac set
``optran 0 1 1 0 0 0`` in the control section, where a floating node then fails. Second, a source
through 1 Tohm cannot hold cmfb at ff_hot, because about 14 pA of junction leakage moves the node
by volts; the benches hold it through a 1 GH choke instead, which is above 6 Tohm from 1 kHz up.
Third, in the reset configuration the output common mode moves about 40 mV per mV of cmfb, so the
hold value is bisected on the output common mode until it matches the settled clocked value
(within 0.04 mV). A first bench also left the second integrator's Cs2 top plate floating in phase 2,
and the operating point failed at ss_cold until a switch to VCM was added.

Trim DAC reference loop
-----------------------

The first reference loop had 34 deg of phase margin. Its pair (10 um by 4 um) ran in weak inversion
and put the crossover at 0.95 MHz, too close to the sense-node pole and the phase of the 40 um long
sources. A strong-inversion pair of 2 um by 10 um moved the crossover to about 300 kHz and the
margin to 72 to 74 deg (trim_ref, schematic).

Trim DAC steps
--------------

With bit 0 on 1 um fingers and the other sources on 2 um fingers, one seed gave steps alternating
between 0.773 and 0.703 mV, because the width error of the fingers differs. Every source now uses
1 um fingers, and the nominal ratios agree within 0.03%.

The first trim sweep found the offset with one operating point per code. At codes 62 and 63 every
stepping method failed, ngspice printed only warnings, and the vectors held values near zero that
looked valid. The sweep now runs as one transient from a supply ramp with uic: the CMFB settles in
36 clocked cycles at code 32, the clocks stop in phase 2, cmfb is held, and each code gets a 400 ns
window with a bench servo on the input. A plain operating point with the 1 Tohm cmfb fixture also
left cmfb 5.7 mV below its hold value, because gmin stepping fights the fixture.

Trim LSB spread
---------------

The trim LSB is the unit current over gm1. Over 30 seeds at tt the unit current spread by 0.5%
(sigma), but gm1 by 3.6%, because the master bias's mismatch passed straight into the amplifier's
tail current. A scratch static deck that reads gm1 the way the trim bench does (phase 2 held, input
and cmfb servoed, codes 0 and 63, seeds 1 to 30) gave 315.1 uS with 3.6% sigma against 315.3 uS and
3.8% in make mc, and 290.1 against 291.7 uS in sample 15. It split the spread by switching the kit's
mismatch off group by group:

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - gm1 sigma
   * - bias core NMOS mirror (5 um by 2 um)
     - 2.83%
   * - bias core PMOS (one finger of the pair)
     - 1.72%
   * - bias output mirror of ib_ota1
     - 0.94%
   * - amplifier's own tail mirror
     - 0.93%
   * - input pair
     - 0.11%
   * - R_B
     - 0.07%

The core and output mirror NMOS are now 8 um long with 32 times the area, and the core runs two
fingers of the pair (8.4 uA a branch) with R_B halved (4 um by 180.5 um), which keeps the pair's
current density and so the tracking of gm1 and 1/R_B. On the same 30 seeds gm1 then spread by 1.7%
and the LSB by 1.8%, against 3.6% and 3.7% before, and the least reach_high rose from 20.07 to
20.70 mV. Without mismatch, gm1 and the LSB moved by under 0.5% at tt, ss_cold and ff_hot. The bias
draws 43.0 uA at tt and 63.4 uA at ff_hot, and starts in 0.39 us at tt and 0.44 us at ss_cold
(startup, schematic). The amplifier's tail mirror, now the largest share, is left as drawn.

Code bits reversed at the logic interface
-----------------------------------------

The d_cosim input vector listed the code bits from code_in[0] up, but the Icarus shim maps the first
node of a vector to its most significant bit. In bypass with code_in = 32 the trim pins would have
read code 1. The vector now lists d_c5 first, and mod_tt prints the code read back from the pins
(code_read) and mod_run the code at reset release (code_at_release).

Whole-circuit run time
----------------------

The first whole circuit (about 700 MOS, with a static stand-in for the trim DAC in a scratch run
outside the project) took 18.8 minutes for 40 cycles at tt with the slow settings (tran 1n, gear,
reltol 1e-4, Sparse, trtol cut to 1 by the XSPICE devices): 28 s and 2640 time points a clock
cycle. A whole run of about 220 cycles would take 1.7 hours, more than CI allows.

Two changes brought it to 7.1 s a cycle (283 s for the same 40 cycles, about 650 time points a
cycle). The clock generator lost its long-L delay chains and its RC strobe delay, whose slow ramps
made many time points and crowbar current; its delays are now chains of short gates. The whole-
circuit decks set ``.option xtrtol=7 rshunt=1e12 method=trap`` and cap the step at 5 ns. The leaned
circuit at these settings was checked against the same circuit at the slow settings over 40 cycles:
the same symbols in every cycle and x1 within 2.4 uV at every phase end. The same check passed for
xtrtol 7 alone (4.9 uV), with a 10 ns cap (5.8 uV) and with KLU and trap (2.2 uV).

The first sign-off run on a clean clone with these settings did not finish mod_run within its
55-minute limit at any corner. Six mod_run runs of about 246 cycles shared the 8 cores with two
other benches and three scratch runs, so a cycle took more than 13 s. The whole-circuit benches now
have 80 minutes each, and mod_tt is listed first so that it gets a lane at the start of a run.
The time per cycle inside a full sign-off run is still to be measured, and the runs shortened.

In the clean-clone sign-off run of commit ac54105, mod_run finished at all six corner and seed runs,
and the whole ``.ci/run`` took 3058 s. On its own, ``signoff sim signoff/cendel.toml mod_run
--corner tt`` of the same commit ran its two mismatch samples side by side on an otherwise idle
8-core machine in 41 minutes (22:59 to 23:40), about 10 s a clock cycle over the 246 cycles of the
run. That is the time of one tt mod_run.

Trim current on the wrong side of the first amplifier
-----------------------------------------------------

In that run, both SAR decisions went the wrong way in every sample (sar_first_two 0 or 1 of 2 at
every corner; the 1s are first decisions inside the tie bound). At tt, seed 1, the bitstream's
offset over the first window at code 32 was +2.18 mV while x1 in the int_rst hold read -2.14 mV;
seed 2 gave -1.74 and +1.70 mV. The count then moved the code the way that made the offset larger
(32, 16, 8 and 32, 48, 56).

Cause: Cs1's p side lands on the amplifier's inn, so the offset that enters beside u is
V(inn) - V(inp), while the trim bench measured V(inp) - V(inn) with the DAC's ioutp on trimp. Its
trim_polarity of +1 therefore meant that a higher code lowers the offset beside u, the opposite of
what the logic assumes (it lowers the code after a positive count). mod_run read the hold the same
wrong way round, so its offsets carried the wrong sign too.

Fix: cendel_int drives trimn from ioutp and trimp from ioutn. The trim bench wires its DAC the same
way and measures the offset beside u, V(inn) - V(inp); its trim_polarity is +1 again (tt, five
seeds, ``signoff sim``), and the step and reach figures are unchanged. mod_run reads the offset
beside u as x1 itself in the hold, since the reset switches tie inn to x1p and inp to x1n.

After the fix, ``signoff sim signoff/cendel.toml mod_run --corner tt`` (schematic, 23:43 to 00:19,
36 minutes for both samples side by side) made both decisions the right way in both samples: seed 1
went 32, 16, 24 from an offset of +2.80 mV at code 32 (-8.14 mV at 16), seed 2 went 32, 48, 40 from
-1.05 mV (+9.51 mV at 48; that first decision lay inside the 1.13 mV tie bound and counts either
way), with sar_cycles 194.75. The bitstream's offset over the first window less the DC offset at
code 32 was 0.059 mV (seed 1) and 0.009 mV (seed 2), inside the own-offset budget of 0.1 mV.

The clean-clone sign-off run of commit 0588507 (``.ci/run``, 00:29 to 01:21, 52 minutes on 8 cores)
gave sar_first_two 2 and sar_cycles 194.75 at all six corner and seed runs of mod_run. The
offsets at code 32 were +2.80 and -1.05 mV at tt, +2.65 and -1.34 mV at ss_cold, and +2.89 and
-0.46 mV at ff_hot, and the bitstream offset less the DC offset at code 32 lay between -0.054 and
+0.107 mV, taken with g = 1 (the fit of g and the own offset is not built yet), so the 0.107 mV
at ss_cold is not yet a measured miss of the 0.1 mV budget. That run started mod_tt only after about 20 minutes, so it ended last, about 32 minutes
later; mod_tt gave dc_error_mv 0.52 with the trim current on its new side.

Minimum reset time
------------------

The first whole-circuit benches released reset at cycle 24.25, which was chosen by eye. The trst
bench now holds the whole circuit in reset for 60 cycles with the inputs shorted and reads, at the
end of phase 1 of every cycle, VCM, the bias gate, the common mode of both integrators and x1. At
ss_cold (``signoff sim signoff/cendel.toml trst --corner ss_cold``, schematic) the bias gate and
x1 were within their bands from the first cycles (x1 within 0.05 mV from cycle 6), the integrators'
common modes within 5 mV from cycle 27, and VCM within 1 mV from cycle 30. VCM follows the
reference's common mode with a time constant of about 5.6 cycles at this corner, and the
integrators' common modes follow VCM. Counted from the moment the supplies and the reference's
common mode are within 1% (4.95 us into the 5 us ramps), everything had settled 31.9 cycles later.

T_RST is therefore 36 clock cycles (14.1 us at 2.56 MHz), 13% above the slowest measured corner,
and the first count starts six cycles after the release (two for the reset synchroniser and four
settling cycles). mod_run and mod_tt release reset at exactly T_RST. The slower VCM costs no row, so
it keeps its decoupling. At two crossing corners (``signoff sim benches/crossings.toml trst``,
schematic) everything settled after 15.9 cycles at ss 3.6 V -40 C and 25.9 cycles at ss 3.0 V
-40 C with bcs resistors and capacitors, so ss_cold stays the slowest.

The trst runs above were made before the amplifier and trim DAC were drawn, the bias resized and
the DAC's step softened, so they were repeated on the current cells, with the extracted amplifier
and trim DAC and every other cell from its schematic (``signoff sim signoff/cendel.toml trst
--corner ss_cold`` and ``signoff sim benches/crossings.toml trst --corner
ss_hv_cold,ss_passive_bcs``, seven minutes a run). Everything settled 30.91 cycles after the
supplies at ss_cold, 16.91 at ss 3.6 V -40 C and 25.91 at ss 3.0 V -40 C with bcs resistors and
capacitors. VCM is the last quantity at all three corners (cycles 29, 15 and 24), and x1 is within
0.05 mV from cycle 6 or earlier. The settling did not grow, so T_RST stays at 36 cycles, 16% above
ss_cold.

KLU in the whole-circuit decks
------------------------------

The same 40-cycle whole-circuit run at tt (schematic, scratch run with the current cells, while two
other simulations shared the machine) took 365.6 s with Sparse and 297.9 s with KLU, both with
``xtrtol=7 rshunt=1e12 method=trap``. The symbols agreed in all 38 compared cycles and x1 within
0.6 uV at every phase end. The whole-circuit decks now use KLU. With the shunts in place, KLU did not
stop with the timestep failure that the kit notes describe for a deck without them.

Device margins on the extracted amplifier
-----------------------------------------

ota_dc read gm1 and each device's saturation margin by device name. On an extracted netlist the
devices are renumbered, so that deck would stop with an error once the amplifier is drawn. The
amplifier fixture is now shared by ota_dc (gain and current, which read only nets and sources) and
ota_op (each device's vds minus vdsat at the end of phase 2, gm1 and the current), and ota_op is
run on the schematic with ``signoff sim signoff/cendel.toml ota_op --schematic``. At both input
common modes the least margin is 210, 269 and 122 mV at tt, ss_cold and ff_hot (the fold sinks),
gm1 is 312, 281 and 341 uS, and the amplifier draws 215.6, 157.6 and 312.2 uA (ota_op, schematic).
The amplifier is inside its 250 uA at tt; at ff_hot it draws 312 uA because the bias current
rises with the corner.

Drawn amplifier
---------------

layout/cendel_ota.tcl places the kit's Magic device generators and wires them with explicit boxes
and vias. The floorplan is mirror-symmetric about the amplifier's axis, and every twin sits at its
mirror place. The input pair is twelve single 10 um by 0.6 um fingers (the bias core's device) in
an ABBA pattern three times, common-centroid, with dummies at both ends, in its own n-well tied to
common. Every other device row has dummies at its ends. The cell is 140.9 um by 140.9 um
(19,906 um2). ``signoff run signoff/cendel_ota.toml`` passes DRC, LVS and extraction, with 1107 fF
of wiring capacitance, and gives gain_min_db of 82.43, 83.94 and 79.90 dB at tt, ss_cold and
ff_hot on the extracted netlist (ota_gain, which holds the amplifier alone with an ideal 10 uA bias).

Failures met while drawing it:

- The kit's rppd generator stops with an "Empty stack" error in snake mode. The bent resistors are
  drawn as straight bars in series (13, 20, 10 and 10 bars of 0.5 um by 96 um), and the schematic
  says the same. The bends' length is lost, about 0.4% of each resistor by the model's formula.
- With the generator's gate vias on, the gate's Metal2 sat 0.15 um from the source and drain
  stripes (M2.b). The gates are strapped in Metal1 instead and brought out beyond the strap.
- The first DRC pass found minimum-area pads on the resistor ends (M2.d), notches where 0.3 um
  wires met 0.42 um via pads (now all wires are 0.42 um), a via1 stacked on the generator's own
  (V1.b), and a thick-oxide outline around a 0.3 um tap (TGO.f, the taps are now 0.4 um, and the
  n-well grew to 0.85 um around the ring for NW.e1).
- The Magic cap generator's parameter check limits a side to 30 um, so the 35 um Miller capacitors
  are drawn by calling its draw procedure directly. DRC and LVS accept them.
- Magic crashed in about one run in three when it set the EXTBlock mask hint on the resistors.
  Both scripts now write a small GDS cell with the EXTBlock boxes from Tcl and read it with
  ``gds readonly true``.

The layout fault tests/faults/cendel_ota_layout_missing_via.patch drops the via where firstp lands
on the cascode drain strap, and LVS fails (31 nets against 30).

Drawn trim DAC
--------------

layout/cendel_trimdac.tcl draws the 79 current-source units (reference 16, segments 7 by 8, bits
4, 2 and 1) as one row of identical 1 um by 40 um fingers with two dummies at each end. The row is
mirror-symmetric about bit 0 at its centre, so every segment's and bit's centroid is at the centre,
and each segment's four pairs have the same sum of squared offsets within 0.3%. bit 2 and bit 1
interleave with the segment that turns on at the 31 to 32 carry, so a quadratic gradient gives
about the same error at every carry. The three rppd resistors are 16 straight bars each (the
schematic says the same, within 0.013% of the bent bar in a scratch ngspice deck), interleaved
ABCCBA with a dummy bar at each end. The loop pair and the mirror are each two identical cells side
by side. The cell is 295.6 um by 89.3 um (26,394 um2).

``signoff run signoff/cendel_trimdac.toml`` passes DRC, LVS and extraction with 3250 fF of wiring
capacitance (1230 fF of it on the sources' gate, mostly to vdda), and gives trim_ref_pm of 71.3,
66.4 and 76.4 deg at tt, ss_cold and ff_hot on the extracted netlist (trimdac_ref, the DAC alone
with an ideal 5 uA bias). The ioutp and ioutn tracks were moved beside empty tracks, which cut
them from about 90 fF to 25 fF, because they load the amplifier's fold nodes.

Failures met while drawing it: the unused gate contacts of the short devices were under minimum
area (M1.d, now padded), the dummy bar ends' Metal2 pads were isolated (M2.d), the middle of each
40 um unit lay about 21 um from a well tie (LU.a, tie strips now run between all units, which
raised the unit pitch from 2.24 to 3.0 um), and pin pads and track ends at the 0.8 um resistor
pitch were too close (M2.b, M3.b).

The layout fault tests/faults/cendel_trimdac_layout_SLIP.patch gives one NMOS of level 3 its gate
from c3 instead of c4, and LVS fails.

Whole circuit on the extracted cells
------------------------------------

Magic extracts every finger as its own transistor and every resistor bar as its own rppd, and each
is a compact-model instance: the extracted amplifier has 153 transistors and 55 bars against 36 and
6 in the schematic, and the trim DAC 161 and 50 against 89 and 5. The same 40-cycle whole-circuit
run at tt (scratch runs side by side, KLU) took 451 s on the schematics and 772 s on Magic's
extraction of both cells, so mod_run would no longer fit CI.

layout/reduce_netlist.tcl therefore merges parallel fingers into one instance with ng fingers
(drain and source areas summed), drops dummies whose terminals all sit on one net, and joins series
rppd bars whose inner nodes touch only capacitors. A joined bar keeps every bar's contact heads
through rzspec (a four-bar chain and one bar with four times rzspec gave the same resistance to ten
digits in ngspice), and the capacitors of an inner node move half to each end of the chain. The
reduced netlists keep 99.5% and 99.7% of Magic's capacitance. signoff/cendel.toml simulates them
(``make sim_netlists``), and the analog configurations of the two cells keep Magic's own netlist.

On the 40-cycle run the reduced netlists took 488 s, and with the fingers merged but the bars kept
559 s. Against Magic's netlist at tt, ota_dc gave 82.468 against 82.472 dB and the same 215.77 uA,
and trim_ref gave 71.7 against 72.1 deg and the same 108.40 nA unit current.

Crossing corners
----------------

benches/crossings.toml adds four corners to the locked three: ss_hv_cold (ss, 3.6 V, -40 C),
ff_lv_hot (ff, 3.0 V, 125 C), ss_passive_bcs (ss MOS with bcs resistors and capacitors, 3.0 V,
-40 C) and ff_passive_wcs (ff MOS with wcs passives, 3.6 V, 125 C). ``make crossings`` runs each
block's shortest bench there. The figures below come from two ``signoff sim benches/crossings.toml``
runs with the same benches and corners (ota_dc, ota_ac, startup and trim_ref, then settle), on the
schematics of commit 116a920, before the amplifier and the trim DAC were drawn:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hv_cold
     - ff_lv_hot
     - ss_passive_bcs
     - ff_passive_wcs
   * - ota_dc gain_min_db
     - 83.1
     - 81.0
     - 82.0
     - 82.1
   * - ota_dc iamp_ua
     - 173.6
     - 296.3
     - 201.6
     - 245.3
   * - ota_ac pm_dm_deg
     - 78.7
     - 0 (hold missed, see below)
     - 71.4
     - 76.5
   * - ota_ac pm_cm_deg
     - 93.9
     - 0 (hold missed, see below)
     - 89.0
     - 92.7
   * - ota_ac pm_dm_deg, hold repaired, extracted amplifier
     - 77.3
     - 69.0
     - 69.9
     - 75.3
   * - ota_ac pm_cm_deg, hold repaired, extracted amplifier
     - 92.7
     - 86.9
     - 87.8
     - 91.6
   * - ota_dc gain_min_db, hold search repaired, extracted amplifier
     - 83.31
     - 81.06
     - 82.11
     - 82.12
   * - ota_dc iamp_ua, hold search repaired, extracted amplifier
     - 181.3
     - 305.5
     - 206.5
     - 245.2
   * - ota_gain gain_min_db, hold search repaired, Magic's netlist
     - 84.19
     - 79.55
     - 82.29
     - 81.51
   * - settle t_settle_ns
     - 79.0
     - 52.5
     - 43.5
     - 62.9
   * - startup t_start_us
     - 0.046
     - 0.046
     - 0.049
     - 0.059
   * - trim_ref pm_deg
     - 72.2
     - 74.9
     - 73.9
     - 73.5

At ff_lv_hot, ota_ac's bisection of the cmfb hold in the fourth configuration (inputs on the
outputs, phase 1 held) ended 17 mV from the settled cmfb with the output common mode 1.3 V off, so
the bench set both margins to 0 as it must. The margins it measured in that configuration were 76.7
and 91.3 deg, and the other three configurations gave at least 70.4 and 88.2 deg.

The cause was a second solution of the static operating point. In reset with phase 1 held, a
sweep of the held cmfb in 1 mV steps on the extracted amplifier gave the true curve from -3 to
+5 mV around the settled value (95 mV of output common mode per mV), then outputs near 2.95 V with
the input pair off from +6 to +17 mV, and 0.37 V above. The bisection's first step, at +25 mV, read
2.95 V and followed that solution to a false crossing, so the margins once recorded there were
taken at a wrong operating point. The bench now bisects within 2 mV of the settled cmfb, reads both
ends first and requires them to bracket the settled output common mode, and counts a failed
operating point or a reading outside the bracket's own as a miss, which still sets both margins to
0. A scratch copy with the old 50 mV bracket reported the miss and printed 0 for both. The rows
above marked "hold repaired" come from ``signoff sim benches/crossings.toml ota_ac`` at the four
crossings with the repaired bench, which found every hold within 0.05 mV. At the locked corners the
repaired bench gave 73.5 and 90.0 deg at tt, 75.3 and 91.9 deg at ss_cold and 69.9 and 87.4 deg at
ff_hot (``signoff sim signoff/cendel.toml ota_ac``, extracted amplifier). In a scratch clocked
transient at ff_lv_hot, both outputs kicked to 3.65 V for 100 ns came back to 1.69 V within ten
cycles, so the clocked circuit did not hold the second solution.

ota_dc and ota_gain had the same 50 mV bisection with no miss checks, so they now search the hold
as ota_ac does, and a miss sets gain_min_db to 0. Both ran at the three locked corners and the four
crossings with the old and the repaired deck (``signoff sim`` with benches/crossings.toml for
ota_dc, and a scratch configuration that adds the crossings to signoff/cendel_ota.toml for
ota_gain). Neither deck missed a hold or failed an operating point, every hold lay within 0.05 mV
of the settled cmfb, and every gain figure was the same to the printed digit. The rows above
marked "hold search repaired" come from those runs. In scratch copies of the tt deck, a bracket
moved off the settled value, swapped ends, a reading pushed outside the bracket and a failed
operating point each printed the miss and set gain_min_db to 0.

The trim bench ran at the four crossings with five samples each (``signoff sim
benches/crossings.toml trim``, extracted amplifier and trim DAC, with the bias as it was before its
mirrors were enlarged). trim_reach_high missed in three of the 20 samples: 19.48 and 19.77 mV at
ss_hv_cold (samples 2 and 3) and 19.97 mV at ff_passive_wcs (sample 2). Every other trim figure
held: step_max_mv at most 0.767, step_min_mv at least 0.616, reach_low_mv at least 20.12 and
residual_mv at most 0.328. The LSB follows the resistor corner. From ss_hv_cold to ss_passive_bcs,
at the same seeds and temperature, the unit current rose 1.22 times (the ratio of the two sheet
resistances) but gm1 only 1.11 to 1.12 times, so gm1 R_B moves by about 9% between the wcs and bcs
resistor corners, against the 3% that the LSB budget allows. The pair and the core sit in moderate
inversion, where gm1 follows 1/R_B only to about the 0.55 power. The repair is to take the unit
current from a replica of the input pair, so that the LSB tracks gm1 whatever the resistors do. It
is not made yet, and the case stays listed in signoff/pending as crossing_trim. After the bias was
resized (Trim LSB spread), the two wcs crossings ran again (``signoff sim benches/crossings.toml
trim --corner ss_hv_cold,ff_passive_wcs``, five samples each, new mismatch draws because the bias
has other devices). ff_passive_wcs then held every trim row (reach_high_mv at least 20.52), but
ss_hv_cold gave reach_high_mv of 19.04, 20.18, 19.89 and 20.53 and reach_low_mv down to 19.67 in
samples 2 to 5, so the smaller seed spread does not cover the resistor corner there.

At ss_hv_cold, sample 1 stopped at the trim bench's own settling check: the code-0 window moved
5.30 uV in its last 100 ns against the bench's 5 uV bound, and all five samples there moved 4.4 to
5.3 uV, against at most 2.8 uV at the other crossings. It is the slow recovery of the trim DAC's
reference loop after the step from code 32 to code 0. The figures that the bench's formulas give
from that sample's log all pass (reach_high 20.19 mV), but no residual was computed. Sample 1 stopped
at the same check in the rerun with the resized bias. The trst
bench ran at two of the crossings (see Minimum reset time), on the schematic, and not at ff_lv_hot
or ff_passive_wcs.

Both wcs crossings ran again with the one-run trim bench (``signoff sim benches/crossings.toml trim
--corner ss_hv_cold,ff_passive_wcs --samples 5``, extracted amplifier and trim DAC). ff_passive_wcs
held every row (reach_high_mv at least 20.51, residual_mv at most 0.44), but four of the five
ss_hv_cold samples stopped at the code-0 settling check, moving 5.1 to 5.5 uV against 5 uV, while
no other code's window moved more than 3.3 uV. The code-0 window therefore starts 0.9 us before
its reading instead of 0.4 us, with the sweep 0.5 us later after the clocked part. Two tt samples
gave the same figures within 8 uV (reach_low_mv 21.650 against 21.658) in the same time, 5.2 to
5.4 minutes an ngspice run beside the old bench's 5.3. With the longer window all five ss_hv_cold
samples ran: sample 2 missed with reach_high_mv 19.07 and reach_low_mv 19.68, and the other four
held every row (step_max_mv at most 0.695, residual_mv at most 0.30). crossing_trim stays listed
until the unit current follows a replica of the input pair.

Own offset and the calibration model
------------------------------------

The trim bench now runs three parts for each sample. First, a clocked first integrator (cendel_int
with the ladder and the bias, phases from bench sources with the clock generator's tt delays) holds
int_rst for 30 cycles at code 24 and reads x1, which is the offset beside u there, then runs six
level-0 cycles and one +1/-1 pair with the inputs shorted, and does the same at code 40 after a
4-cycle hold. The drift of x1 per cycle, divided by a1, is fitted against the amplifier's offset at
the two codes, which gives g and the own offset of each level. Second, the 64-code sweep as before.
Third, rtl/cendel_cal.sv runs in Icarus on the architecture's second-order loop (now the
modulator model, model/cendel_mod.sv, ideal except the trim transfer) with the sweep's offsets times g entering beside u and the three own offsets as errors of the
first DAC's levels, from reset through cal_done. residual_mv is the amplifier's DC offset at the
chosen code.

Failures met on the way:

- The first own-offset deck (101 cycles, a 1 ns step cap, Sparse) took 7 minutes at tt. It now runs
  56 cycles with a 5 ns cap and KLU (the 5 and 10 ns caps agreed within 0.5 uV, KLU and Sparse
  within 0.2 uV), about 2 minutes 50 seconds. A 22-cycle first hold left x1 settling by 11 uV and
  moved own_zero by 23 uV, so the first hold stays at 30 cycles. The sweep also got a 5 ns cap,
  which gave the same 64 offsets to the printed microvolt in half the time.
- ngspice's echo printed x1 to six digits, about 4 uV referred to the input per step. The deck
  prints named vectors instead, which gives eleven digits.
- The outer levels do not share g: their slope against the amplifier's offset was 1.055 against g
  of 1.062 at tt, so each outer level is fitted at both codes on its own.

On the schematic (``signoff sim`` with the new cell list, five samples at each corner, on the
schematics of the cells), g was 1.052 to 1.064, and residual_mv was at most 0.276, 0.551 and 0.624 mV at
tt, ss_cold and ff_hot, so residual_offset holds and its 0.5 mV stretch is missed in one sample at
ss_cold and one at ff_hot. There the last step chose the code on the worse side of zero, with
total_mv at +0.41 mV where the neighbouring code gives about -0.35 mV, inside the L/2 + 0.25 mV
bound. g is about 1.06, not the 1.02 that the architecture estimates from Cpt/Cs1.

The own offset exceeds its 0.1 mV budget in several samples: own_zero reached -0.31 mV and the
pair's mean -0.27 mV at ff_hot. The same seeds show it at every corner, so it comes from mismatch,
most likely of the switches' charge injection, which was not isolated. Calibration nulls it, so it
lands in residual_mv. The outer levels read about -2.5 and +2.5 mV each, a 0.2% excess of the
outer step over a1 Vref, which the loop sees only as a DAC gain error.

A sample takes about four minutes at each corner (2:50 for the own-offset run and 1:00 to 1:25 for
the sweep).

Trim sweep windows on the extracted DAC
---------------------------------------

With the drawn trim DAC, the first trim run at tt stopped because the offset still moved by 12.1 uV
in the last 100 ns of the code-0 window, against the bench's 5 uV bound (4.0 uV at code 1, 5.2 uV at
the code-8 carry, under 1 uV elsewhere). The extracted sources' gate carries 1.2 pF more, so the
reference loop, which crosses at about 260 kHz, takes longer to recover from a step. The windows are
now 500 ns, and code 0, which follows the largest step (from code 32), starts 400 ns early. Two
samples at tt then passed (``signoff sim ... trim --corner tt --samples 2``, extracted amplifier and
trim DAC), with step_max_mv 0.696, reach_high_mv 20.46 and residual_mv at most 0.190.

Whole-circuit speed and CI time
-------------------------------

Every change of settings or netlist for the whole-circuit runs was checked against the slower one on
the same 40-cycle tt run (scratch runs of the deck that benches/lib/wholechip.tcl writes, compared
at every phase end of cycles 1 to 38):

.. list-table::
   :header-rows: 1

   * - Change
     - Time for 40 cycles
     - Symbols
     - Largest x1 or x2 difference
   * - KLU in place of Sparse (schematic)
     - 298 s against 366 s
     - equal
     - 0.6 uV
   * - Magic's extraction of both drawn cells, fingers merged
     - 559 s against 772 s
     - equal
     - 0.6 uV
   * - the same, resistor bars joined without their heads
     - 488 s
     - equal
     - 6.3 uV
   * - the same, bars joined with their heads (the netlists in use)
     - 415 s, beside eight other runs
     - equal
     - 5.5 uV
   * - reltol 3e-4 in place of 1e-4 (release at cycle 6.25, reduced netlists)
     - 234 s against 340 s
     - equal
     - x1 9 uV, x2 99 uV
   * - the same at ss_cold
     - 216 s against 303 s
     - equal
     - x1 24 uV, x2 207 uV
   * - the same at ff_hot
     - 225 s against 317 s
     - equal
     - x1 12 uV, x2 90 uV
   * - reltol 1e-3 in place of 1e-4 (release at cycle 6.25)
     - stopped
     - --
     - timestep too small at cycle 11

The times are of single scratch runs on a machine shared with other simulations, and vary with
its load by up to about a third. Sparse and KLU ran side by side, as did the two reduced netlists,
and reltol 1e-4 and 1e-3; Magic's netlist ran beside the schematic (451 s), the tt run at reltol
3e-4 ran after the other two, on a quieter machine, and the four ss_cold and ff_hot runs ran side by
side. reltol 1e-3 is not usable: it failed once the integrators ran. reltol 3e-4 kept the symbols
and x1 within 24 uV at all three corners, which meets the check (x1 within 0.1 mV), while the
second integrator's x2, whose errors the loop shapes away, moved by up to 0.21 mV. It cuts a cycle
by about 30%.

In the clean-clone run of commit 009d210 (``.ci/run``, 04:57 to 06:05, 67 minutes on 8 cores),
a whole-circuit cycle took 8.0 s at tt, 7.6 to 7.9 s at ss_cold and 8.0 s at ff_hot in mod_run
(256 cycles in 32.6 to 34.2 minutes, six runs side by side with two trim samples), and 8.1 s at tt
in mod_tt (232 cycles in 31.2 minutes, mostly alone), about 3.2 times faster than the 26 s of the
first circuit. The run used about 330 core-minutes of its 536: mod_run 204, trim 63 (15 samples of
about 4.2 minutes), mod_tt 31, settle 13, the amplifier benches 11, and the two drawn cells'
configurations with their faults about 6. It is over CI's 60 minutes because signoff starts the
benches in the order of the rows: mod_run and the 15 trim samples fill the cores first, and mod_tt
(the supply_current row) starts only after 36 minutes, and then runs alone for 20 minutes. To fit,
the trim samples or a whole-circuit cycle must get cheaper; the two trim runs of a sample can run
side by side, and the clock edges, where about 70% of the time points fall (within 5 ns of each
CLKA edge), are the place to look for fewer points.

reltol 3e-4 then went into a tt mod_run (``signoff sim signoff/cendel.toml mod_run --corner tt``,
extracted amplifier and trim DAC). Sample 2 ran its 256 cycles in 21.4 minutes (5.0 s a cycle) with
sar_correct 2, but sample 1 stopped at cycle 197 with 'timestep too small'. The nodes that moved in
the last steps before the stop were the clock generator's input inverter and the clka pin, in the
middle of a falling CLKA edge. The clock generator with the quantizer alone (x2 swept slowly through
a threshold, same options) reproduces it in about 4 minutes: it stopped at cycle 222 ('trouble with
node clka'), at cycle 104 with 0.2 pF on clka, and at cycle 48 with method=gear. The pin was a 50
ohm node loaded only by a few fF of gate, so its time constant was under a picosecond. With 1 pF
or 2 pF on the pin, which a pad and its ESD devices present anyway, the same reproducer ran 1024
cycles in 889 and 929 s, against 88 s for the first 100 cycles without it, so the load costs no
time. The whole-circuit decks now run at reltol 3e-4 with 1 pF on each clock pin. The tt mod_run
then gave sar_correct 2 and sar_cycles 194.41 in both samples, in 23.2 and 24.1 minutes beside
three trim samples and other runs (5.5 s a cycle), with the resized bias (Trim LSB spread) and
the softened DAC step (Wrong-way step of x1 in phase 2) in. The benches' time-outs are now 40 minutes for mod_run and mod_tt and
10 for a trim sample, about twice their measured times under load.

The clean-clone ``.ci/run`` of commit 924d155 with these settings took 38 minutes (10:15 to 10:53
on 8 cores) and met every transistor row, but mod_run at ff_hot, sample 1, stopped with 'timestep
too small' at cycle 3.5, again in a falling CLKA edge with 1 pF on the pin. Its deck stops at the
same point every time (1.5 minutes), and every small change of it ran past: reltol 2e-4, Sparse in
place of KLU, xtrtol 3, 5 pF on the pin, or chgtol 1e-15. The stall therefore depends on where the
time points happen to fall, and no setting that was tried removes it for certain. Over the runs at
reltol 3e-4 so far it came twice in about 2700 cycles. A repeat of a stalled run at reltol 1e-4
inside the bench was tried in the clean-clone run of commit 0e587d3 (44 minutes, 11:59 to 12:44):
the repeat of mod_run ff_hot sample 1 finished with sar_correct 2, but signoff voids a run whose
bench met an ngspice error, as it must, so sar_first_two and sar_cycles failed there. The repeat is
removed, and the whole-circuit decks are back at reltol 1e-4 with the pin load kept, which is the
setting of the 67-minute CI run. CI's 60 minutes therefore still need a stall-free faster setting
or fewer time points at the clock edges. No CI run has been made of this last state.

Spread over 30 mismatch samples
-------------------------------

``make mc`` (the trim bench over 30 samples at tt, extracted amplifier and trim DAC, schematic
otherwise, 06:05 to 06:27 on 8 cores) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - amplifier offset beside u at code 32 (untrimmed_mv)
     - -0.48 mV
     - 3.18 mV
     - -7.06 mV
     - 5.80 mV
   * - residual_mv
     - 0.143 mV
     - 0.099 mV
     - 0.000 mV
     - 0.401 mV
   * - step_max_mv
     - 0.705 mV
     - 0.027 mV
     - 0.663 mV
     - 0.768 mV
   * - step_min_mv
     - 0.678 mV
     - 0.027 mV
     - 0.630 mV
     - 0.739 mV
   * - reach_low_mv
     - 22.04 mV
     - 0.88 mV
     - 20.49 mV
     - 23.99 mV
   * - reach_high_mv
     - 21.33 mV
     - 0.86 mV
     - 19.86 mV
     - 23.28 mV
   * - lsb_mv
     - 0.688 mV
     - 0.028 mV
     - 0.641 mV
     - 0.750 mV
   * - gm1_trim_us
     - 315.3 uS
     - 12.0 uS
     - 291.7 uS
     - 336.7 uS
   * - own_zero_mv
     - 0.002 mV
     - 0.093 mV
     - -0.266 mV
     - 0.170 mV
   * - g
     - 1.0630
     - 0.0004
     - 1.0623
     - 1.0638

Sample 25 misses trim_reach_high with 19.86 mV against 20 mV (its gm1 is 336.7 uS, the highest, so
its LSB is 0.641 mV). The unit current spreads by only 0.5% (sigma), but gm1 spreads by 3.8%, and
the trim LSB is the unit current over gm1, so the reach has a sigma of 4% around a mean only 6.6%
above its limit. The five locked samples pass at every corner, but about one sample in fifteen
would not. The repair, which is not made yet, is to tighten gm1: larger output mirrors in the bias
and a larger tail device, or taking the trim unit current from a replica of the input pair so that
it tracks gm1.

After the bias was resized (Trim LSB spread), the same 30 samples ran again with the softened DAC
step in the integrator (``signoff sim signoff/cendel.toml trim --corner tt --samples 30 -j 3 --out
build/mc``, the command of make mc with three lanes, 09:33 to 10:13, beside other runs; spread from
benches/mc_spread.tcl). Every sample met every trim row:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - residual_mv
     - 0.191 mV
     - 0.148 mV
     - 0.004 mV
     - 0.448 mV
   * - untrimmed_mv
     - -0.48 mV
     - 3.18 mV
     - -7.05 mV
     - 5.83 mV
   * - step_min_mv
     - 0.682 mV
     - 0.012 mV
     - 0.662 mV
     - 0.707 mV
   * - step_max_mv
     - 0.709 mV
     - 0.012 mV
     - 0.690 mV
     - 0.733 mV
   * - reach_low_mv
     - 22.16 mV
     - 0.38 mV
     - 21.53 mV
     - 22.95 mV
   * - reach_high_mv
     - 21.44 mV
     - 0.36 mV
     - 20.80 mV
     - 22.27 mV

The reach now has a sigma of 1.7% around a mean 7.2% above its limit.

Wrong-way step of x1 in phase 2
-------------------------------

settle prints the peak of x1 in phase 2. In the clean-clone run of 009d210 at ss_cold, x1 went from
-150 mV to +568 mV before it settled at -610 mV, in 78.9 ns. A scratch copy of that settle deck
(ss_cold, 1.75 V input common mode, extracted amplifier and trim DAC) printed the nodes around the
start of phase 2. ph2 and ph2d rise together, about 4 to 6 ns after the CLKA edge, and Cs1's
bottom plates move 1.56 V differentially within about 2 ns. The amplifier's inputs (g1p - g1n) then
jump to -0.84 V, and x1 follows them through Ci1 to +0.57 V, because the output has no load to hold
it and the second stage cannot take the charge that fast. The first stage's outputs move by 0.39 V,
so the pair is slewing. The inputs recover to -0.31 V after 20 ns and to -0.05 V after 40 ns.

The path is therefore the charge of the bottom-plate step through Cs1 into the virtual ground, not
the Miller capacitor's feedforward. Two first tries failed in a shortened scratch settle deck
(ss_cold, 1.75 V input common mode, schematic). Slower gates on the DAC's switches alone left the
plates moving 1.5 V in about 6 ns after a dead time, because a switch conducts over only a narrow
range of gate voltage (63% of the step), and the slower turn-off pushed the DAC's opening past the
rise of ph1d. A series resistor alone cut the step to 43% (5 kohm) or 27% (10 kohm), but its RC
tail stretched settling to 92 and 125 ns.

The first DAC now feeds Cs1 through 10 kohm (rppd) in each side, which spreads the plate step over
about 13 ns, and a transmission gate bypasses each resistor 15 to 25 ns later, its gates following
ph2d and ph2db through 49 kohm and 0.2 pF, so that the final settling sees only the switch. With the
settle bench (schematic, both input common modes), the wrong-way step fell from 721 to 193 mV at
ss_cold, 720 to 186 mV at tt and 691 to 185 mV at ff_hot, and t_settle_ns went from 83.0 to 71.7 ns
at ss_cold, 53.6 to 67.4 ns at tt and 47.6 to 54.4 ns at ff_hot, where the bypass leaves an
overshoot of 4 to 19 mV in the right direction. The baselines are the same decks with the
previous integrator and the resized bias. With the repair in, mod_tt at tt (schematic) read back
code 32 with dc_error_mv 0.26. The DAC's switches open only 0.7 to 0.8 ns before ph1d rises at
the end of phase 2 (scratch deck, three corners), a thin margin of the clock generator that this
repair does not change. In the clean-clone run of commit 0e587d3, on the extracted amplifier and
trim DAC at ss_cold, x1 went from -150 mV to +48 mV before settling at -600 mV, and t_settle_ns was
89.2, slower than the 78.9 ns before the repair but inside its 150 ns.

Trim bench from one mismatch draw
---------------------------------

The own offset and the 64 offsets against code now come from one ngspice run on the same instances
(benches/lib/trimrun.tcl), with the phases from cendel_clkgen driven through CLKA (50 ohm, 2 ns
edges, 1 pF of pad load). CLKA idles low until 16 us, then runs the 30 cycles of the own-offset
plan (first hold 8 cycles, level-0 windows 4 cycles, one +1/-1 pair at codes 24 and 40), and then
stays low, so phase 2 holds while int_rst is asserted and the codes 0 to 63 are stepped at 500 ns
each. The trim DAC sits inside cendel_int, where ngspice cannot place a meter, so the run writes a
copy of the integrator with 0 V meters on the DAC and fails if the DAC's instance line changes.

Failures met on the way:

- The hold reading followed the board reference, which settles with a 2 us time constant (20 ohm
  and 100 nF), by about 5 uV of offset a millivolt at code 24. That had made the first 30-cycle
  hold necessary, and the hold still disagreed with the sweep by 13 uV. With CLKA idle until 16 us,
  an 8-cycle hold settles to 0.2 uV, and the hold and the sweep agree within 6.3 uV.
- With a 20 ns step cap, 10 of 12 samples with gear, and 5 of 5 with 100 nF on vdda, stopped with a
  timestep too small at vdda at a CLKA edge. The run is back at a 5 ns cap with gear, and none of
  15 samples stalled. The 100 nF of board decoupling on vdda stays.
- A clocked cycle costs about 430 time points, about 370 of them in the 6 ns after each CLKA edge,
  which is the clock generator's gate cascade. A sample therefore takes 6.1 to 7.1 minutes under
  load (three samples side by side, load about 8), against 4.2 minutes for the two runs with bench
  phases. The bench's time-out is 18 minutes.

In ``signoff sim signoff/cendel.toml trim --corner tt,ss_cold,ff_hot --samples 5 -j 3`` (extracted
amplifier and trim DAC, the rest schematic) every sample met every trim row: step_max_mv at most
0.732 (ss_cold, sample 4), reach at least 20.95 mV (ff_hot, sample 2), residual_mv at most 0.474 mV
(tt, sample 4), g 1.053 to 1.067, cmfb moved by at most 0.03 mV over the sweep.

Model and its parameters
------------------------

The model bench simulates the blocks at its corner (the first amplifier's gain curve, loop and
.noise with cmfb held, a phase-2 step of each integrator with cendel_clkgen, both comparators' trip
points, and the trim run beside them) and writes them as the parameters of model/cendel_mod.sv.
Failures met on the way:

- Icarus 13 compiles a case statement on strings but matches the wrong item at run time, takes the
  string literal for a carriage return as a plain r, and reads 1.0e-0x3 as 1 in $sscanf. The model
  compares strings with if chains, splits its parameter lines on byte codes, and checks every
  number token itself.
- A fixed four-step solve of the charge balance left 50 uV on x2 at 20 dB of gain, which the
  closed-form test caught. The model iterates to 1e-12 V and stops with an error if it does not
  converge.
- The operating point of the integrators with the clock generator and the comparators did not
  converge. The step deck ramps from zero with uic and holds both cmfb nodes through 10 kohm at the
  first amplifier's settled value for 3.5 cycles, and takes the step at cycle 8.
- Behind a bare 1 kohm source, the comparators' kickback moved their trip points by about 60 mV.
  x2 is loaded with 1 pF a side, an estimate of the second amplifier's output that is not
  simulated.
- ngspice control vectors made outside the const plot are lost after each analysis, so the
  comparator bisection read the wrong comparator until every loop name lived in const. The same
  trap struck the second amplifier's margins in ota_ac.
- The falling ph2 kicks both integrator outputs, so the step fits end at its 90% point and take the
  slew between 10% and 90% of the step.

The ideal loop gives 90.9 to 93.8 dB at -6 dBFS with a Hann window, and the model with the
measured parameters 83.24 dB at tt, 84.14 dB at ss_cold and 80.22 dB at ff_hot (model bench,
``signoff sim ... model``, extracted amplifier and trim DAC, the rest schematic). The flicker term
of .noise sets these figures, so the 84 dB stretch is missed at tt and ff_hot.

The first circuit fault tried sized the first amplifier's bias sink for a fifth of its current. On
a patched copy at ss_cold the loop crossing fell from 16.5 to 4.5 MHz and the first integrator still
slewed at the end of phase 2. The trim run's own settling check then stopped the model bench ("x1
still moved 29.83 uV at the end of an int_rst hold"), so the sndr row got no value rather than a
low one, and the sink at 0.3 of its current and the second amplifier's sink at a tenth did the same.
The model itself is hardly moved by a milder slip: with CI's tt parameters and the first
integrator's slew cut tenfold it still gave 83.2 dB, and only at a twentieth 54 dB.

Model runs on CI's parameter files with one figure changed at a time showed that sndr follows how
well DAC levels +1 and -1 mirror each other about level 0 (own_plus moved by 3 mV gave 74.7 dB at
tt), the flicker noise, and the slew cliff, while gain, tau, white noise, comparator offsets and
vref hardly move it. The fault is therefore tests/faults/dac_plus_pmos_missing.patch, which deletes
the PMOS of the p side's level +1 pass gate in cendel_dac. At ss_cold the NMOS alone then has only
0.75 V of gate drive at refp, the plate stops short of it, and the own offset at level +1 reads
238.8 mV instead of -1.7 mV. The model bench ran to the end on a patched copy at all three corners
(``signoff sim ... model``): sndr 36.17 dB at ss_cold, against 82.24 dB at tt and 79.34 dB at
ff_hot, where the NMOS still gets there.

Second amplifier in ota_ac
--------------------------

ota_ac now holds both amplifiers in one deck: the second in its integrator (Cs2 and Cd2 on one top
plate, Ci2 = 0.5 pF), with both comparators and the ladder on its outputs and no trim current, at
the 1.65 V input common mode that its virtual ground sits at. The first run at ss_cold failed every
operating point of the first amplifier's cmfb search, because the second amplifier's hold still
sat at its 2.5 V start value and its own operating point failed, which fails the whole op. Each
cmfb is now held at its settled average before either search starts. ``signoff sim ... ota_ac``
(extracted amplifiers, the rest schematic) gave pm_dm_deg 73.6, 74.8 and 70.1 deg and pm_cm_deg
89.9, 91.9 and 87.4 deg at tt, ss_cold and ff_hot, the second amplifier's least 73.6, 74.8 and
70.4 deg (differential) and 90.2, 92.2 and 87.7 deg (common mode). The bench takes 7.5 to
10 minutes a corner under load, twice its time with one amplifier.

Whole-circuit speed, second round
---------------------------------

Looser step control was tried again on the 40-cycle tt run of the speed table (scratch decks,
release at cycle 6.25, extracted amplifier and trim DAC):

.. list-table::
   :header-rows: 1

   * - Setting
     - Time for 40 cycles
     - Result
   * - trap, as in the decks
     - 424 s, 30,062 time points
     - reference
   * - trap, chgtol 1e-13
     - 254 s, 18,927 time points
     - equal symbols, x1 within 10 uV, x2 within 78 uV
   * - trap, chgtol 1e-12
     - stopped
     - timestep too small at vdda in cycle 36
   * - gear, chgtol 1e-13
     - 328 s
     - equal symbols, x1 within 11 uV, x2 within 0.22 mV

chgtol 1e-13 with trap then went into the six mod_run decks (tt, ss_cold and ff_hot, two samples
each), and two of them stopped with a timestep too small at a falling clock edge (tt sample 1 in
cycle 70, ff_hot sample 2 in cycle 89). With gear and chgtol 1e-13 the settle deck stopped in the
supply ramp with trouble at vdda. Neither xmu 0.45 with trap nor 100 nF of board decoupling on vdda
and vddd carried the two stalled decks past their stops. The decks therefore stay at trap and the
default chgtol, and a whole-circuit cycle still costs about 8 s under CI's load. The time points
sit in the clock generator's gate cascade after each CLKA edge, so fewer gate stages there remain
the way to a faster run.

settle's two input common modes now run as two ngspice processes side by side from a command
bench, which gave the same figures at ss_cold (89.159 and 85.732 ns) in 5.7 instead of 15 minutes.
A shorter lead-in was tried and not kept: with the step in cycle 8 or 14 instead of 20, t_settle_ns
came out 3.4 or 0.8 ns lower at ss_cold, so something still settles over the first 20 cycles.
make check now starts the cendel sign-off first and runs the two drawn cells' configurations
beside it.

The clean-clone ``.ci/run`` of commit 2778aec (21:03 to 22:05 on 8 cores, empty HOME) ended SIGNOFF
OPEN with exit 0 in 62 minutes, over the 50 minutes that CI aims at. The cendel sign-off started
at 21:06; its spec benches ended at about 21:58 and its faults took 7 minutes more. mod_run took 37
to 39 minutes a run (256 cycles, 8.7 to 9.1 s a cycle at tt and the other corners, eight runs or
more side by side), mod_tt 35 minutes with the model's parameter run beside it, a trim sample about
6 minutes, the model bench 6.4 to 9.1 minutes a corner, ota_ac 7 to 8 minutes a corner and settle
about 6 minutes. The run used roughly 450 of its 500 core-minutes, about half of them in the seven
whole-circuit runs, so a faster whole-circuit cycle and a cheaper trim sample are what remain to
fit 50 minutes. mod_run's time-out is now 100 minutes, 2.5 times its longest run there.

Whole-circuit speed, third round
--------------------------------

A profile of a tt mod_run deck (``perf`` over the first 16 cycles) put about 70% of the time in
the PSP model's evaluation and its maths library, so a run costs in proportion to MOS devices,
Newton iterations and time points. A 50-cycle stretch of the same deck took 25,592 accepted and
9,118 rejected time points at 3.6 iterations a point. ``itl4=30`` changed neither count, so the
rejections come from the truncation error and not from Newton. About 390 of the 482 points a
cycle fall within 8 ns after the two CLKA edges.

Solver settings tried on that deck and on the two decks that had stalled with chgtol 1e-13:

.. list-table::
   :header-rows: 1

   * - setting
     - result
   * - trtol 10
     - 11% less time over 50 cycles, x1 within 1.3 uV; not run long enough to judge stalls, so not kept
   * - CLKA and CLKD from a smooth (logistic) edge with no breakpoints
     - stopped with a timestep too small at the first rising edge
   * - chgtol 1e-13 with Sparse in place of KLU
     - both earlier stalls ran past, but in the six mod_run decks ff_hot sample 1 stopped in cycle
       75.5 (falling edge) and ss_cold sample 2 in cycle 78 (rising edge, trouble at vdda)

The stalls therefore come with the larger steps at the clock edges and not with the solver's
matrix package, and the decks keep trap, KLU and the default chgtol. The trim sweep was also tried
as 64 operating points after the clocked part, with both amplifiers' cmfb held through 1 Tohm at
their settled values; the operating points needed gmin stepping and gave 2.7 uV at every code
instead of about -22 mV at code 0, so the sweep stays a transient.

ota_ac's clocked settling run now has a 5 ns step cap in place of 1 ns. At tt, ss_cold and ff_hot
it gave the same margins to 0.001 deg and the settled cmfb within 2 uV, in about 5.2 instead of 7.4
minutes a corner (``signoff sim ... ota_ac``).

cendel_clkgen was rebuilt with fewer gate stages. Phase 2's request gate takes CLKA from the pin,
each request gate takes its non-overlap feedback from the other phase's delayed output through a
long series PMOS instead of a three-gate chain, each four-gate early-to-late delay is one stage
with a weak pull-up and a squaring inverter, and the strobe is a NOR of ph1b and ph1db. The cell
went from 78 to 58 MOS. Alone, with 0.4 pF on each phase, it takes 396 time points a cycle against
439 at tt. The CLKA pulse through 50 ohm and 1 pF takes 137 points a cycle with no cell at all
(78 from the 5 ns step cap, the rest at the pulse's corners), and each required output event (a
phase off, the delayed phase off, the other phase on, the strobe) costs about 25 points an edge,
so the cell has little more to give. Against the previous cell the non-overlap time fell to
82-83% (1.16 ns at tt, 1.29 ns at ss_cold, 1.16 ns at ff_hot), the early-to-late delays stayed
within 0.2 ns, the phase high times grew by 0.1 to 0.4 ns and no output edge got slower. settle
gave 89.08 ns at ss_cold (89.16 ns with the previous cell).

With the new cell the six mod_run decks (``signoff sim ... mod_run`` at tt, ss_cold and ff_hot, two
samples each, extracted amplifier and trim DAC, six runs side by side with two trim samples for
the first 8 minutes) all ran their 256 cycles without a stop, in 28 to 30 minutes a run against 37
to 39 in the last CI, and gave sar_correct 2 and sar_cycles 194.41 in every run. The amplifier's
offset at code 32 read in the int_rst hold came out about 1 mV higher in every run (for example
0.17 against -0.88 mV at tt sample 1). The trim bench at ss_cold (two samples) took 5.6 minutes of
ngspice a sample against 6.3, with residual_mv 0.145 and 0.172, reach 21.86 and 21.30 mV, and
untrimmed offsets of 3.94 and 2.61 mV against 1.00 and 0.06 mV before. The cell has 20 fewer
devices, so these samples are other mismatch draws than before. The same trim deck at tt without
mismatch, run once with each cell, gave the same offset at every code within 0.1 uV (0.345 mV at
code 32) and the same clocked x1 readings within 4.6 uV, so the new phase timing adds no offset of
its own, and the higher offsets of these samples come from the new draws.

The clean-clone ``.ci/run`` of commit 6e31c63 (01:42 to 02:32 on 8 cores, empty HOME) ended
SIGNOFF OPEN with exit 0 in 49.5 minutes; only the logic and flow rows, which are not built yet,
stayed open. mod_run took 30 to 32 minutes a run (about 7.2 s a cycle, eight runs side by side),
mod_tt 29 minutes, a trim sample 4 to 5 minutes, the model bench 5 to 8 minutes a corner, ota_ac
5.4 minutes a corner and settle 4.2 minutes. The cendel spec benches took 43.4 minutes and its
faults 5.4. Every bench's time-out stays at least 2.5 times its time there (mod_run 100 minutes
against 32, mod_tt 90 against 29, trim 18 against 5, model 30 against 8, settle 40 against 4.2,
ota_ac 30 against 5.4). The run used 363 core-minutes (user time) of the 396 that 49.5 minutes on
8 cores hold, and mod_run at tt took about 7.1 s a cycle. Under the DAC fault sndr fell to 37.06 dB at ss_cold (82.47 at tt, 79.37 at ff_hot), so the
faults check passed. On a
machine two times slower the same run would take about 100 minutes, inside CI's 120.

Calibration logic bench and flow
--------------------------------

The logic bench (benches/logic.tcl) runs rtl/cendel_cal.sv on the model's loop in Icarus. The
model's bench mode loads an ideal loop (kT/C off, no amplifier or comparator error) and leaves the
logic's inputs and the trim transfer to benches/cendel_cal_tb.sv, which writes a linear transfer
o(c) = o32 + L (c - 32) into the model for each case and checks the code it ends at. A calibrating
case passes when the residual |o(code)| is at most L/2 plus the last step's sinc2 error, 0.35 +
0.25 = 0.60 mV at L = 0.70 mV, and cal_done rises within 1024 cycles. The two offsets of the
review's early-decision case, 12.455 and 1.05 mV at code 32, end at 0.215 and 0.330 mV with
L = 0.72 mV and at 0.145 and 0.350 mV with L = 0.70 mV. Over the whole trim range in 0.1 mV steps
the worst case ends 0.500 mV from zero, and the sweeps of +-1.2 mV around the step-1 and step-2
trial codes give 0.480 and 0.500 mV in 4 uV steps. In 1 uV steps (``make logic_fine``, 7690
checks, 309 s) they gave no failure and 0.541 mV at o32 = +-11.741 mV, because the chosen code
flips between neighbours in runs as narrow as 1 uV. CI runs the 4 uV grid to keep the bench near
1.5 minutes. With the trim polarity reversed every case runs to code 0 or 63 and ends at least
21.7 mV from zero. Bypass loads code_in bit for bit (a walking one, 101010 and 010101, both rails),
and a reset in steps 2, 3, 4 and 6 returns the code to 32 at once and restarts to the same code as
an undisturbed run. Every calibration asserted cal_done 994.75 cycles after reset release. The
reset test holds rst_n low with every other input unknown and counts the output bits that are X
or Z, then watches a calibration, a second reset and a bypass release.

The logic fault truncates the last step's rounding thresholds to 2, 8 and 14 counts. Only the fine
sweeps see it, where 12 cases end 0.612 to 0.672 mV from zero, and the whole-range sweep in 0.1 mV
steps reaches exactly 0.600 mV, so the fine sweeps stay in CI.

The stock OpenROAD flow (flow/cendel_cal.tcl) places and routes the logic on sg13g2_stdcell at
390.625 ns with the slow and fast Liberty corners, derates of 0.95 and 1.05 on cells and nets and
a hold margin of 0.1 ns, then times the routed block in one session a corner. The extraction rules
of the platform hold one nominal corner, so the session scales the extracted RC by 1.11 at slow and
0.89 at fast. The block has 604 cells without fill on 7840 um2 at 37% utilisation. The worst setup
slack, 18.05 ns at slow, is the 20 ns bound on rst_n to the reset pins, and the clocked paths keep
about 165 ns. The worst hold slack is 0.126 ns at fast, on int_rst's own feedback. The flow's
``make lvs`` fails as installed and KLayout's DRC is not run on the block, so the violation count is
the detailed router's DRC, unrouted nets and antenna nets.

CI time with the logic bench and flow
-------------------------------------

The clean-clone ``.ci/run`` of commit 508e22d (04:39 to 05:41 on 8 cores, empty HOME) ended
SIGNOFF PASS on all three configurations, with every row met and all five faults caught, but took
62.3 minutes and 418 core-minutes of user time, against 49.5 minutes and 363 core-minutes for
6e31c63. Two things added to it:

* The same benches ran 10 to 35% longer than in the run of 6e31c63 on the same machine: mod_run
  34 to 36 minutes a run against 30 to 32, mod_tt 32 against 29, a trim sample 5 to 6 against 4 to
  5 and ota_ac 7.3 against 5.4. The logic bench (95 s) and the flow (118 s, two threads) ran in the
  slot that the model bench frees, and the spec benches took 50 minutes against 43.4.
* With three faults in the cendel configuration, signoff ran the DAC fault's three model runs two at
  a time, where it had run all three together beside one other fault, so the faults took 701 s
  against 326 s. The model bench's pole is its trim run, 5.3 minutes of ngspice.

With 418 core-minutes on 8 cores the run cannot end before about 52 minutes on this machine today,
so CI needs less work, not a better order. A split of one trim run at tt showed that the ramp and
the 30 clocked cycles take about 80% of its time and the 64-code sweep 20%. mod_run's holds after
the second decision are settled within 1.2 uV from their first cycle (ss_cold sample 1 and ff_hot
sample 2 of this run), so mod_run now holds each trial code for two cycles instead of four, 12
cycles fewer of 257. Both tt samples with the shorter holds (``signoff sim signoff/cendel.toml
mod_run --corner tt --samples 2``) gave the same decisions, sar_cycles 194.41 and every offset
within 0.7 uV of the CI run's. They took 31 minutes a run with only the two of them on the machine,
7.6 s a cycle, against 7.1 s a cycle with eight runs side by side in the run of 6e31c63, so this
machine was slower today by more than the load explains. The shorter holds have not been in a CI
run yet.

