Design review
=============

The plan of cinreg was reviewed before any circuit existed, and a second
set of cases was raised against the plan later. Both were worked by hand,
not simulated. The tables keep each finding that held for the plan, what
the first cut of the circuit does about it, and the run that now covers
it. "Typical" below means the tt 27 C 1.20 V corner of ``signoff run
signoff/cinreg.toml`` on the schematic. Rows that miss at other corners are
in ``signoff/pending`` with their best figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Low range, 5 uA: the cascode that passes Cb's current had about the
       gm of the input pair, so the loop broken at VSNS had about 18
       degrees.
     - serious
     - Cb 0.25 pF, a 25 nA input side and a folded branch at 6.4 times the
       bias current, so the cascode pole sits far above the crossover.
     - ``stability``: pm_low_light, pm_low_full, pm_high_light at every
       corner
   * - 2
     - High range, 5 uA, ff 85 C: the pass-stage pole fell below the
       outer-loop crossover.
     - serious
     - A 20 uA bleeder in the high range. The tail is half the bias
       current in both ranges, and Cb is not switched (see case 2 of the
       second review).
     - ``stability`` at ff_85c_1v32, both ranges at 5 uA
   * - 3
     - High range, 200 uA and 1 mA: MPL's gate pole inside the crossover on
       the path that carries most of the pass gm.
     - serious
     - The slow handover is the baseline. MPL's gate is driven from the
       1/400 control diode through 370 kOhm, and MPS (40 um) carries the
       lag.
     - project rows pm_high_150u, pm_high_200u, pm_high_1m at every
       corner; ramp_ringing, ramp_sustained_ripple, undershoot
   * - 4
     - Low range, 5 uA, ff 85 C, 1.32 V: MPS and MPL leakage push VOUT up.
     - serious
     - Leakage-tracking sink from an off replica of MPL.
     - ``accuracy`` vout_high at ff_85c_1v32; pm_low_light at
       ff_85c_1v32. The replica of MPS at the amplifier's top swing is not
       built yet.
   * - 5
     - High range, 5 uA, EN rising: the Cb-limited slew overshoots by
       about 10 %.
     - serious
     - Enable starts on the low-range bias. The high-range bias, the
       handover and the amplifier's high-range cascode bias follow HI,
       which rises through an RC delay (4 to 7 us) and ramps the currents
       over a few microseconds.
     - ``enable``: enable_overshoot, every corner
   * - 6
     - Mismatch of the folded loads, multiplied at the input, uses more than
       the 12 mV three-sigma share.
     - serious
     - Not fixed yet. The folded branches now carry 6.4 times the bias
       current, which makes this worse (see case 6 of the second review).
     - ``accuracy``: vout_low_mismatch, vout_high_mismatch (pending)
   * - 7
     - The threshold follows the constant-gm current and spreads from 65 to
       220 uA over corners.
     - minor
     - The delay no longer follows the core current (RC delay). The
       threshold still does.
     - ``range_switch`` at ss_m40c_1v05; the model's threshold is not built
       yet
   * - 8
     - The quiescent-current table counted the amplifier too low.
     - minor
     - Measured instead: 2.5 uA low and 47 uA high at typical.
     - ``iq``: iq_low, iq_high, iq_low_stretch
   * - 9
     - The sense drain sat at a diode voltage, so the sense copy was 10 to
       30 % high.
     - minor
     - A cascode from a VSNS-referenced diode holds the sense drain near
       VSNS.
     - ``range_switch``; the model's threshold is not built yet
   * - 10
     - A 100 ns MPL turn-on on the load step leaves MPS short.
     - minor
     - As item 3: MPS is sized for the lag of the slow path.
     - ``loadstep``: undershoot at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Outcome
     - Covered by
   * - 1
     - High range above the handover: the follower path is unstable and the
       slow fallback misses 45 degrees.
     - Held for the plan. The slow path is now the baseline and MPS is
       40 um. The margins at 150 uA, 200 uA, 1 mA and 10 mA are 53 to 68
       degrees at typical.
     - pm_high_full, pm_high_150u, pm_high_200u, pm_high_1m
   * - 2
     - The first RANGE rise connects an uncharged Cb section.
     - Held for the plan. The amplifier has no switched Cb section, so no
       charge is shared. ``range_switch`` now also starts in the low range
       and moves VIN across its range between transitions.
     - range_switch (five transitions)
   * - 3
     - No source follower drives MPL both off and to 10 mA at 1.05 V.
     - Held for the plan. MPL's gate is driven from a diode-connected
       1/400 copy through a resistor, which reaches VIN (with the off
       switch) and goes as low as the sensed excess pulls it.
     - vout_low at 1.05 V (pending at the slow and fast corners)
   * - 4
     - Nothing says when full load may follow RANGE.
     - Held. The README's ports section gives the delay after which full
       load may be drawn. The load step is also run at that time, with EN
       and RANGE from CMOS gates.
     - project row range_load_undershoot; ``range_load`` in ``make
       crossings``
   * - 5
     - A sustained oscillation near the handover passes the ringing row.
     - Held. Project rows hold the margin at 150 uA, 200 uA and 1 mA, and
       ``ramp`` fails on ripple above about 1 MHz that is left at the end
       of each hold.
     - pm_high_150u, pm_high_200u, pm_high_1m, ramp_sustained_ripple
   * - 6
     - The folded loads can't stay in strong inversion in both ranges.
     - Held. The folded sources, the sinks, the cascode bias, the tail
       bias and the top replica each have a high-range section of nine
       units. The sections run on diode lines of their own, fed by the
       bias cell's high-range current (IAMPH) only while HI is high, so
       every device keeps its density in both ranges and the main lines
       do not move when RANGE changes.
     - range_switch (every corner); vout_low_mismatch, vout_high_mismatch

Revision review
---------------

The revision after the first landing was reviewed as a plan, by hand, and
five more findings held. The runs named below are those of ``signoff run
signoff/cinreg.toml`` on the extracted core at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Outcome
     - Covered by
   * - 11
     - The light-load margins ask for gm4 of about 6 gm1 whatever Cb is.
       Bought with fold current, that lets the PMOS sources weigh 7 to 25
       at the input, and the offset can't close.
     - The output-side cascode M6 is a regulated cascode. MBOOST, gated
       from FOLDR through the MLEVEL diode, drives its gate, so the fold
       current stays near the pair current. The booster's loop is probed
       on its own between BOOST and CASR.
     - vout_low_mismatch and vout_high_mismatch (30 samples at every
       corner); project rows booster_margin_low_light, _low_full,
       _high_light, _high_full
   * - 12
     - The top of the amplifier's swing was sized at the wrong case. At
       ff 85 C, 1.32 V, low range, 5 uA, MPS passes some 46 uA with its
       gate at the top, and the loop sat at its rail.
     - MPS's gate reaches the top of the swing only through the output
       branch's saturation margin, and a sink on VOUT takes the
       difference between a replica at TOP (the amplifier's replica of
       its fold nodes) and a replica of MPS.
     - ``accuracy`` vout_high at ff_85c_1v32 and 1.32 V, with mismatch;
       ``iq`` iq_low at typical
   * - 13
     - The replica that drives MPL had its gate after RSLOW, inside a
       two-pole local loop that crossed near 1.9 MHz at 150 uA.
     - The replica's gate is tied to X, the drain of the excess sink's
       cascode, and RSLOW lies only between X and MPL's gate.
     - project rows pm_high_150u, pm_high_200u, pm_high_1m; ``ramp``
   * - 14
     - The bench guard as first written failed ``enable`` at every corner
       and passed a loop stuck at its rail.
     - The guard (``meas/guard.tcl``) judges VOUT in the band and GATE 30
       mV inside the output branch's saturated swing before each event,
       and the final state of start-up benches. A refused figure fails
       every row of its bench at that corner.
     - every guarded bench; tcltest cases of the guard, including a
       rail-bound loop
   * - 15
     - The ringing measure first proposed read a sustained 300 kHz ring
       at 0.14 of its size.
     - The locked ringing measure stays. The project's ripple row averages
       over 20 us at the end of each hold.
     - ramp_ringing, ramp_sustained_ripple; a tcltest case of a 300 kHz
       ring
   * - 16
     - The README allowed full load 20 us after RANGE and said EN low
       cuts every current. The extracted core holds neither.
     - README and pending reasons corrected, with a delay that
       ``range_load`` meets.
     - ``range_load`` at every corner and crossing
   * - 17
     - The README allowed full load once the output settled after EN with
       RANGE high, before the high range is in.
     - The README allows it 30 us after EN.
     - enable_load_undershoot at every corner and crossing

Offset by device group
----------------------

Finding 11 asks for the amplifier's offset to be sized from the
input-referred sum over the pair and every load. The table gives each
group's share at tt, 1.2 V, low range and 100 uA, from the operating point
of ``accuracy`` (gm1 = 0.943 uS, 29 nA in each input device). sigma(Vt) is
the kit's mismatch coefficient over the square root of the gate area (3.9
mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos), and the offset column
includes the current-factor term. The cascode bias reaches the input only
through the output conductance of M3 and M10.

.. list-table::
   :header-rows: 1

   * - Group
     - W/L (um)
     - sigma(Vt) each (mV)
     - gm/gm1
     - Input offset, 1 sigma (mV)
   * - Pair M1, M2
     - 8/2
     - 0.98
     - 1.00
     - 1.38
   * - Folded sources M3, M4
     - 12.5/10
     - 0.20
     - 3.55
     - 0.99
   * - Sinks M9, M10
     - 4/20
     - 0.44
     - 2.52
     - 1.56
   * - Cascodes and their bias
     - 8/0.5 (M5, M6)
     - 1.10
     - 0.021
     - 0.14
   * - Level and fold sinks MLEVELSINK, MFOLDSINK
     - 1/32
     - 0.69
     - 0.23
     - 0.23
   * - Root-sum-square
     -
     -
     -
     - 2.32 (3.09 at VOUT)

The same ``accuracy`` bench with 29 mismatch samples at tt and 1.05 V
gave a sigma of 3.06 mV at VOUT at 100 uA and 3.03 mV at 5 uA, which the
sum predicts. The sinks and the pair dominate. The high-range sections,
nine times the area of the low-range units, are not in this sum.
