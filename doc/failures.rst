Design failures
===============

Each entry is a failure that a bench showed while the first cut of the
regulator was built, with its cause and the fix that was taken. All runs
were at tt 27 C on the schematic unless an entry says otherwise.

High-range output 20 mV high
----------------------------

- Symptom: the high range regulated at 0.817 to 0.832 V, against 0.804 to
  0.808 V in the low range.
- Cause: the cascode bias diode of the PMOS folded branch (0.5/20 um) went
  into strong inversion at the high-range bias of 1 uA and put CASP at
  0.06 V. The output-side cascode M6 was in triode.
- Fix: wider short-channel cascodes, a 0.5/8 um low-range bias diode and a
  0.5/2 um section that the high range switches in.

NMOS cascode mirror in triode
-----------------------------

- Symptom: the fold nodes differed by 25 mV and the input offset was
  several millivolts in both ranges.
- Cause: the long NMOS sinks have a low threshold, so their gate sits near
  0.17 V. A separately biased (wide-swing) cascode cannot fit under it, and
  M7 had almost no drain-source voltage.
- Fix: M7 is a diode stacked on the M9 diode, and the sink gates are taken
  from that stack.

Low amplifier gain
------------------

- Symptom: a 6 mV input offset that grew with the output voltage, 83 V/V
  of DC gain.
- Cause: the 1 um NMOS cascodes gave too little output resistance at
  sub-microamp currents.
- Fix: NMOS cascodes lengthened to 3 um.

Low-range phase margin at 300 uA
--------------------------------

- Symptom: 26 degrees at 300 uA in the low range (Tian's probe), with a
  crossover near 8.5 MHz.
- Cause: the Cb current passes the output-side cascode, whose pole
  gm6 / C at the fold node sat near 1.4 MHz with 75 nA in the branch. The
  inner loop through Cb and MPS crosses far above it at heavy load, where
  the gm of MPS is about 30 times its 5 uA value.
- Fix: the folded sources run at 6.4 times the bias current (about 0.6 uA a
  branch in the low range). The margin rose to 51 degrees and the
  low-range quiescent current to 2.5 uA.

High-range light-load margin after a larger tail
------------------------------------------------

- Symptom: doubling the tail to cut the offset dropped the high-range 5 uA
  margin from 53 to 31 degrees.
- Cause: the outer loop's unity-gain frequency beta gm1 / Cb doubled and
  moved past the pass-stage pole.
- Fix: tail back at half the bias current. The gain was recovered with the
  longer cascodes instead.

Load-step undershoot of 295 mV
------------------------------

- Symptom: 295 mV undershoot on the 0.1 to 10 mA step.
- Cause: a 2 MOhm handover resistor put MPL's gate pole near 80 kHz. MPS
  (20 um) could not carry the lag.
- Fix: a faster handover path (370 kOhm) and MPS doubled to 40 um. A
  200 kOhm path gave 34 mV undershoot but cut the 200 uA and 1 mA margins to
  30 and 36 degrees, so the faster choice was rejected.

Output 0.75 V at 1.05 V and 10 mA
---------------------------------

- Symptom: vout_min of 0.753 V at tt and 1.05 V.
- Cause: the amplifier output reached the bottom of its swing (0.32 V) and
  MPS then gave only 0.55 mA, so the sensed excess was too small to drive
  MPL to 10 mA with 0.25 V across it.
- Fix: MPS and the sense device doubled (N stays 10) and MPL widened from
  500 to 800 um with its 1/400 control device. Raising the gain M/N to 80
  instead made it worse (0.729 V) and was undone.

Range-delay spread over corners
-------------------------------

- Symptom: HI followed RANGE after 2.3 us at ff 85 C and 10.4 us at
  ss -40 C.
- Cause: the delay capacitor was charged by the core current, which follows
  VT / R and spreads about four times over the corners.
- Fix: an RC delay (2.2 MOhm of rhigh, 1.5 pF of cmim), 4.1 to 7.0 us over
  the four corners.

HI asserted during a slow power-up
----------------------------------

- Symptom: on the 1 ms supply ramp HI followed VIN up to 0.65 V with RANGE
  low.
- Cause: the delay latch powered up set, and its clear path lost to the
  keeper at low supply.
- Fix: the detector output gates HI as well, and the keepers are longer.

High-range bias spike
---------------------

- Symptom: an 11 uA spike and a twofold overshoot of IAMP when RANGE rose.
- Cause: the high-range mirrors were switched at their drains, which dumped
  charge into IAMP and pulled the core's PMOS gate.
- Fix: the mirrors are switched at their gates from a replica bias.

Output moves of 135 to 315 mV on RANGE changes
----------------------------------------------

- Symptom: ``range_switch`` gave 135 to 238 mV at typical, and ``enable``
  overshot by 19 % in the high range at 5 uA.
- Cause: the amplifier's bias stepped within 0.3 us, and the switch of its
  high-range cascode bias moved CASP in a few tens of nanoseconds. Through
  Cb, a fold-node move appears at VOUT one to one until the outer loop
  catches up.
- Fix: the high-range mirror gates settle through 2.2 MOhm and 0.5 pF, so
  the currents ramp over about 3 us, and the cascode switch gate settles
  through 4.4 MOhm and 2 pF. The moves fell to 20 to 27 mV and the
  overshoot to 1.3 %.

Stability bench blind at ss 85 C
--------------------------------

- Symptom: every margin row reported no value at ss_85c_1v05.
- Cause: the bench refused the 10 mA point because VOUT had sagged to
  0.65 V, and the loop-gain script then failed the whole corner.
- Fix: the bench checks only that the bias runs and that HI matches the
  range. The sag itself is judged by ``accuracy``.

Measurement faults
------------------

- The notch test deck of the loop-gain script never ran, because two
  elements differed only in case (``rn`` and ``Rn``).
- The loop-gain script failed on a correct sweep far above the last unity
  crossing, where the loop gain is rounding noise and its phase jumps. The
  phase is now followed only up to just past the last crossing.

Figures judged on a loop with no gain
-------------------------------------

- Symptom: at ss_85c_1v05 and ff_85c_1v32 with a 1.05 V supply the phase
  margins and the load-step settling passed while VOUT sat at 0.65 to
  0.72 V.
- Cause: the benches judged every run. The amplifier's output stage was in
  triode there, so the loop had no gain, and settling was counted to a
  final value out of regulation.
- Fix: every dynamic bench now writes VOUT, FOLDR, GATE and SINKR before
  its event (at the end of the run for ``enable`` and ``regulate``), and
  ``meas/guard.tcl`` prints a figure only when VOUT lies in the band and
  GATE lies at least 30 mV inside the output branch's saturated swing.

Range-switch figure mixed with a supply step
--------------------------------------------

- Symptom: ``range_switch`` judged the RANGE fall at 100 us over a window
  that held the 120 to 130 us supply move.
- Cause: the supply move was placed between transitions without a clear
  window.
- Fix: the supply now moves from 105 to 115 us, and each edge is judged over
  the 40 us after it with no other event inside.

Ripple row blind near the handover pole
---------------------------------------

- Symptom: a sustained 300 kHz ring of 3 mV read 0.42 mV.
- Cause: the ripple measure took off a 1 us moving average over the last
  5 us of each hold, which removes most of anything under 1 MHz.
- Fix: a 20 us average over the last 40 us of each hold (holds lengthened
  to 60 us). A tcltest case holds the 300 kHz ring.

Layout script faults
--------------------

- The kit's generators stopped with "wrong # args", because a script
  procedure named ``units`` hid Magic's own command. It was renamed.
- The bias was drawn into the divider's cell, because ``cellname list
  self`` stops naming the edit cell after a generated cell is loaded. The
  script now keeps track of the current cell itself.
- Identical generator calls reuse one cell. The script caches the first and
  places the rest with ``getcell``.
- DRC: lone Metal2 pads on unused rhigh ends (M2.d), TopMetal1 enclosure of
  TopVia1 (TV1.d), NWell enclosure of the ntap strip (NW.e), the unused
  bottom gate contact of 0.15 um devices (M1.d), the generator's top gate
  contact too close to the strip on long narrow devices (M1.b), and
  Metal3 drops from strips 0.5 um apart (M3.b, V2.b). Each was mended in
  the script. Sideways jogs added for the last one shorted neighbours at
  1 um gaps, so devices now stand 2 um apart.
- Track grouping did nothing, because ``lsearch -not`` without ``-exact``
  matched every element.

Bias coupling after drawing
---------------------------

- Symptom: ``range_switch`` read 49.8 mV at tt on the extracted bias, 26.5 mV
  on the schematic.
- Cause: coupling from switching nets into the constant-gm core's
  high-impedance nodes (rtop, coredrain, nbias, pbias). On the schematic,
  36 fF from repdrain to rtop alone gives 72 mV.
- Fix: R1 and R3 at the centre of the nbias mirror, the core's tracks
  nearest the row with the supply tracks between them and the switching
  nets. The extracted figure is 23.1 mV.

Amplifier collapse on a range change
------------------------------------

The range-switched sections of the revised amplifier failed
``range_switch`` in four ways before the present scheme held it at tt
(25.2 to 37.7 mV).

- Symptom: VOUT moved 199 to 733 mV on every RANGE edge, and the low
  range ran into a second state with FOLDL at 0.47 V.
- Cause: each section's gate line was joined to its main line by one
  switch and held at the rail by another, both on the same RC-slowed
  gate. While that gate passed mid-supply both conducted and shorted the
  diode that sets the line, which at the low range's 25 nA stopped every
  source.
- Fix tried first: switches in the sections' drains with their gates on
  the main lines. The main lines then carried 10 times their gate
  capacitance at the low range's current, so BIASP took some 50 us to
  move after a change and the tail outran the sources (220 to 1157 mV).
- Second cause: with break-before-make switching, joining a line held at
  the rail dumps the charge of 13 pF of section gates onto a line that a
  25 to 250 nA diode holds. BIASP rose to 1.02 V and the fold nodes
  collapsed (151 to 946 mV).
- Fix: every section line hangs on a 3.1 MOhm (sinks 1.6 MOhm) resistor
  from a node that is switched to the main line or to the rail, so the
  charge flows at a fraction of the diode current and the sections fade
  in and out over microseconds. The join waits for the RC-slowed gate,
  by when the high-range bias has risen, and the cut follows HI at once.
- Third cause: while the sections faded out, the tail and the booster's
  bias still came from IBIAS, which falls within 1 us, and MBPH, the
  fading diode section, gave BIASP more current than MBN2 sank, so BIASP
  went to VIN and the amplifier ran on the fading sections alone (VOUT
  drifted 44 mV).
- Fix: the tail, the level sink and the booster load are mirrored from the
  source line with its sections (MBPT, MBPTH, MBNT), so the pair never
  draws more than the sources give, and MBPH is cut at its drain at once.

Refused figure read as a met row
--------------------------------

- Symptom: at ss -40 C the low range of the drawn core did not start (VOUT
  0.3 mV), yet ``regulate`` reported vout_drawn as met.
- Cause: the guard withheld the low-range figure and exited 0, so the row
  was judged on the high-range value alone.
- Fix: the guard exits 1 after printing the rest whenever it refuses or
  withholds a figure, so every row of that bench fails at that corner.
  The guard's tcltest cases of several points now expect that status.

Drawn core faults
-----------------

- Magic writes rhigh and rppd without pSD the second time it writes a cell
  in one session, which broke LVS of the core. ``layout/rhigh_marks.py``
  adds it back.
- The kit's MIM generator stops at 30 um a side, so CZERO, CSLOWHI and
  CSLOWHIB are drawn as two equal units in parallel, which LVS merges.
- The benches probed inner nets as ``xdut.xcore.*``, which does not reach
  the flat extracted netlist. The benches now place the core and the
  output capacitor (``cinreg_cout``) side by side.

Extracted runs too slow for CI
------------------------------

- Symptom: with the drawn core's extracted netlist in every row, one
  ``accuracy`` run took 108 s against a few seconds on the schematic, and
  a whole run of the configuration did not finish within 45 minutes.
- Cause: the extracted core draws its mirrors and sections as single
  fingers (729 devices against 170), each operating point needed some
  700 Newton iterations of gmin stepping, and every ``reset`` parsed the
  core again.
- Fix so far: the accuracy bench moves its sources with ``alter`` instead
  of re-parsing, and KLU with source stepping takes an operating point in
  about 100 iterations (32 s a run, VOUT within 20 uV). That is still not
  enough, so the rows run on the schematic and the core's own
  configuration holds vout_drawn on the extracted core.

Loop margins of the drawn core
------------------------------

Runs of ``stability`` at tt on the extracted core, against the schematic.
The table gives the phase margins in degrees.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - First drawing
     - Redrawn
   * - pm_low_light
     - 48.6
     - 27.7
     - 42.8
   * - pm_low_full
     - 45.7
     - 52.3
     - 41.9
   * - pm_high_light
     - 70.3
     - 51.9
     - 69.3
   * - pm_high_full
     - 76.2
     - 55.5
     - 74.3
   * - pm_high_150u
     - 63.7
     - 28.4
     - 62.9
   * - pm_high_200u
     - 47.1
     - 11.9
     - 30.4
   * - pm_high_1m
     - 49.7
     - 38.5
     - 36.4

The causes were found by adding the extracted capacitances to a flat copy
of the schematic, and by taking them out of the extracted netlist, net by
net.

- Symptom: 11 degrees of the low-range light-load margin were lost before
  any wiring was added.
- Cause: MBN (4 um) and MBOOSTLOAD (10 um) were drawn in 2 um units. The
  model's narrow-width terms moved IAMP's diode by 9 mV and the fold nodes
  by 23 mV.
- Fix: every mirror unit now carries fingers of the width that the source
  gives. Only the high-range sections are still merged into wide units,
  which moves VOUT by 8 mV in the high range and the margins by under a
  degree.

- Symptom: the high-range margins at 5 uA to 200 uA were 14 to 35 degrees
  short.
- Cause: GATE carried 221 fF against the estimate of 20 fF. It ran the
  length of the amplifier and twice the length of the pass stage, out to
  the channel. Taking away its load to the rails gave back 3 to 13 degrees
  in the high range, and taking away its couplings 7 to 17.
- Fix: the pair, both cascodes and CGATE stand together, and the core
  joins GATE to the pass stage over a short Metal5 line. A port's track
  runs to the block edge in one band only. GATE now carries 83 fF.
  GATECAP's wiring loads GATE through CGATE in the high range, so its
  switch and resistor stand beside CGATE (63 to 24 fF).

- Symptom: the low-range margin at 300 uA was 4.6 degrees short after the
  above.
- Cause: 89 fF on BOOST, whose track ran from MBOOSTLOAD at the left end
  of the row to the booster zero at the right, and on to the channel.
- Fix: MBOOSTLOAD and the zero's resistors stand beside the booster, and
  BOOST meets CASR over the row (41 fF).

- Symptom: 200 uA and 1 mA in the high range stay 17 and 13 degrees short.
- Cause: the schematic's margins at the handover rest on MPL's gate
  overlap, which the model adds before layout and leaves out after. On
  the schematic, MPL alone after layout gives 30.5 degrees at 1 mA and
  27.9 at 200 uA. Magic extracts 10 fF from LARGEGATE to VOUT, against
  about 120 fF of overlap.
- Fix: open, as it needs a circuit change. With 120 fF from LARGEGATE to
  VOUT and to VIN added to the extracted core, the rows read 50.0 and 46.0
  degrees, and with the first alone 48.7 and 40.6.

- Symptom: the low range stays 4 to 6 degrees short.
- Cause: ground capacitance spread over GATE, FOLDL, FOLDR, BOOST and the
  zero, each worth a degree or two. The couplings that helped in the first
  drawing (27 fF from GATE to VSNS, 11 fF from VSNS to VREF) went with the
  short GATE and the reordered channel.
- Fix: still open.

Range switch of the drawn core
------------------------------

- Symptom: ``range_switch`` read 57.4 mV at tt on the extracted core after
  the loop was redrawn (40.5 mV on the schematic, 51.3 mV on the first
  drawing), on the fall of RANGE.
- Cause: the redrawn source mirror spread its low-range references over
  eleven units, so BIASP's gate line ran beside BIASPH's for twice the
  length (23 fF), and the channel put IPASS next to HI (12 fF).
- Fix: the references stand together (11 fF), and an empty column parts
  the bias lines from the switching nets (5 fF). The row reads 47.2 mV, on
  the rise of RANGE at 1.05 V. The extracted bench takes about 16 minutes
  alone, and a run on a loaded machine ran past its 30 minute time-out.
- Symptom: a RANGE pulse shorter than the release delay still releases
  the high range after RANGE has fallen, and the output then falls much
  further than the ``range_switch`` figures. This was seen in runs outside
  the project's benches. ``range_switch`` holds each level for 40 us,
  longer than the delay.
- Cause: once the C-element has latched, HIB waits only for ``ready`` and
  ``high``, and ``high`` falls only after R2 and C2 have run back, so a
  request withdrawn before ``ready`` is still carried out.
- Fix: none in the circuit. The README and the pending reason ask for
  RANGE to be held for longer than the delay.

Start-up at ss -40 C after the fold-source revision
---------------------------------------------------

Runs of ``enable`` on the schematic, after the fold sources were made
equal and the booster lightened.

- Symptom: enable_settle read 36.9 to 41.8 us at ss_m40c_1v05 in the low
  range, against 20 us. GATE did not move for 12 us after EN.
- Cause: while EN is low, MBOOST holds BOOST at VIN, and after EN it
  drains only on MBOOSTLOAD's 0.14 uA into CZERO (2.2 pF), so the cascodes
  M5 and M6 stay off. GATE then slews from VIN on a 22 nA tail.
- Attempts, on the amplifier alone: (1) an NMOS kick from BOOST to VSNS
  gated by GATE gave about 40 us, because it held BOOST at 0 V and FOLDR
  followed GATE down; (2) the kick with a diode stop and a 1u/1u aid from
  GATE to VSNS gated by BOOST gave 17.0 to 28.1 us, but overshoot at tt
  rose to 20 %; (3) the aid at 0.3u/2u gave 24.6 us and 1.7 % at tt, but
  at ss -40 C every ``stability`` point then found the loop at a false
  operating point (VOUT 0.27 to 0.59 V, FOLDR at VIN), because the aid
  pulled GATE to VOUT while the booster was locked and so switched the
  kick off; (4) the kick alone gave about 36 us. All four were taken out.

- Symptom: enable_overshoot read 23.5 % at tt and 44.2 % at ff_85c_1v32
  when EN rises with RANGE high and 10 mA of load.
- Cause: MPS alone can't carry 10 mA, so the faster amplifier drives GATE
  to the bottom (0.22 V at tt) before HISLOW lets MPL in. The sensed
  excess then turns MPL fully on, LARGEGATE falls past its final value,
  and VOUT peaks at 0.98 V (1.15 V at ff). The slower amplifier before
  reached only about 0.7 V on GATE when MPL came in (1.5 %).

- Symptom: range_switch read 129 mV at ss_m40c_1v05 on the rise of RANGE.
- Cause: HISLOW releases SENSECAS while IPASS is still ramping, so the
  threshold (24 times IPASS) is near zero and MPL turns on under a 100 uA
  load: +129 mV, then -55 mV. The amplifier holds GATE through the edge.

False operating points without gmin stepping
--------------------------------------------

- Symptom: in the mismatch runs of ``accuracy`` at tt and 1.05 V, about
  half of the high-range points read 0.775 to 0.787 V against 0.80 V, and
  some low-range points at 300 uA read 0.28 to 0.68 V. Across the four
  corners, 50 of 240 runs gave no operating point.
- Cause: the spice options ``gminsteps=0 klu`` had been set to speed up the
  extracted core. With gmin stepping off, source stepping failed, and
  ngspice fell back on a transient operating point, which stopped before
  SLOWHIB and SLOWHI (4.4 MOhm into 2 pF) had settled. SLOWHIB sat at 0.35
  V with HIB at 0 V, so the high-range sections were half joined. The same
  sample with gmin stepping reads 0.802 V, and a transient run from the
  false point moves to it.
- Fix: gmin stepping is back on in both configurations, with KLU kept.

Redrawing the amplifier and the project's extraction
----------------------------------------------------

- Symptom: ``make layout`` stopped at MBOOST (strips 0.63 um apart). Cause:
  two fingers at L = 0.25 um went into the mirror as one two-strip unit.
  Fix: two single-finger units.
- Symptom: M1.b and M2.b errors at MTOP. Cause: at L = 0.5 um the 0.88 um
  strip pitch passed the script's 0.85 um check, but a sideways exit
  reaches 0.6 um past its strip. Fix: the check is 0.93 um, and devices
  under L = 0.6 um are split into single fingers.
- Symptom: LVS found CASBASEH joined to VSS. Cause: the merged 18 um
  MCASBASEH made its group taller than 16 um, and the upper tie strip fell
  on the fourth gate line. Fix: a mirror raises the group's top to its
  highest gate line.
- Symptom: the guard refused vout_drawn at ss_85c_1v05 (SINKR 122 mV).
  Cause: MCASBASEH drawn as one 18 um finger against nine 2 um fingers in
  the schematic, which the narrow-width terms of the model move. Fix:
  MCASBASEH keeps its 2 um fingers (SINKR 163 mV).
- Symptom: a Tcl error in the layout script left the old GDS in place and
  ``make layout`` passed. Cause: Magic exits 0 after a script error. Fix:
  the rule deletes the old GDS first.
- Symptom: the first own extraction gave 0.22 V at 5 uA and a singular
  matrix. Cause: Magic's resistor-body nodes carry only capacitance. Fix:
  1e15 Ohm from each to VSS.
- Symptom: Magic's subcircuit line left out VOUT and listed inner labels.
  Fix: the port line is taken from the schematic.

Handover margins and release on the drawn core
----------------------------------------------

- Symptom: on the extracted core pm_high_200u and pm_high_1m read 30.4 and
  36.4 deg at tt, against 47.6 and 50.1 on the schematic. With MPL alone
  at pre_layout=0 the schematic gave 28.3 and 30.5.
- Cause: the schematic's margins rested on MPL's gate overlap and fringe
  capacitance, which the kit's model adds before layout only.
- Fix: CFWD, 0.39 pF from LARGEGATE to VOUT. Above the RSLOW pole VOUT
  then carries MPL's gate, whatever its overlap. Sizes of 8, 12 and 16 um
  were tried, and a capacitor to VIN, which gave 1 to 5 deg only; 16 um
  was the smallest that kept 200 uA above 60 deg at pre_layout=0. It costs
  pm_high_full some 15 deg (63.0 at tt). The extracted core then read
  52.8 and 57.6 deg.
- Symptom: release_overshoot read 136.6 mV at ss_m40c_1v05 before CFWD.
  Cause: MPL stays on through the lag of RSLOW into its gate, and the
  release pull-ups are weak when cold. Fix: CFWD lifts LARGEGATE with
  VOUT (45.0 mV).

Start-up and range change in the bias cell
------------------------------------------

- Symptom: the low range took 37 to 42 us to settle after EN at
  ss_m40c_1v05. Cause: the amplifier started on its 100 nA, so BIASP,
  BOOST and GATE slewed in turn. Fix: for about 5 us after EN, timed on
  the core current into CSTART, the amplifier runs at its high-range
  current in either range (15.4 and 15.6 us).
- Symptom: MPL turned on at the rise of RANGE at ss_m40c_1v05 (129 mV).
  Cause: at 1.05 V and -40 C the bias ramp trips high and low about 3 us
  apart while IPASS takes about 10 us, so HISLOW released the sense with
  the threshold near zero. Fix: HI also waits for a comparator on the
  high-range gate line (100 nA against 40 nA), a fifth input of the HIB
  gate (31.2 mV).
- Symptom: a bump at the fall of RANGE at ss_m40c_1v05 (64 mV), where the
  threshold lies below the 100 uA load. Cause: the replica lifted the
  high-range gate line at once, so IPASS faded before MLOFF cut MPL.
  Attempts: gating MRELEASEON by HI (64.4 mV); holding the replica on until
  HI falls (46.5 mV, kept).

Start-up overshoot at full load in the high range
-------------------------------------------------

- Symptom: enable_overshoot reads 23 to 30 % at tt and 40 to 44 % at
  ff_85c_1v32 when EN rises with RANGE high and 10 mA of load; ss_85c_1v05
  reads 7.8 %.
- Cause: MPS alone can't carry 10 mA, so GATE falls to the bottom of its
  swing before HISLOW lets MPL in. The sensed excess then drives CONTROL to
  about 0.17 V and MPL fully on, and VOUT runs to 0.98 V (1.15 V at ff)
  before the amplifier lifts GATE. Without MPL there is no overshoot.
- Attempts: (1) a stronger MOFFL, no change; (2) CHISLOW of 36 um and of 4
  pF, 21.8 and 20.5 % at tt; (3) a current limiter in series with MEXOUT,
  gate on IPASS, 0.04 %, but 10 mA could no longer be delivered
  (undershoot 857 mV at ss_85c_1v05); (4) the start-up window in the bias
  cell, 29.5 %; (5) HI brought early during the window, 30.0 %.
- Fix: open. MPL's drive needs a limit while GATE sits at the bottom of its
  swing at start-up.
- Symptom: the pending reason tied the miss to EN rising with RANGE high
  and 10 mA of load, a start that the README excludes. At ff_85c_1v32 the
  row also misses in both ranges at light load, and at 300 uA in the high
  range, which ``enable`` does not run. The reason now says so.

Operating points of a regulator that is off
-------------------------------------------

- Symptom: with gmin stepping back on, some ``accuracy`` mismatch samples
  at ss_m40c_1v05 still read -0.1 to -0.9 V at single load points, and
  ``stability`` at ss_m40c_1v05 found VOUT at -0.11 and -0.28 V in the low
  range, which left the loop with no gain and the corner without figures.
- Cause: a regulator that is off, with the ideal load current source
  pulling VOUT below ground, is also a DC solution. Gmin stepping sometimes
  lands on it. When gmin and source stepping both fail, ngspice's
  transient operating point runs for 10 us without a supply ramp, which is
  too short for the range-delay nodes, and the 10 mA source then drives
  VOUT far negative (time step too small).
- Attempts: (1) ``.nodeset`` on VOUT alone mended one of two points; (2) a
  transient operating point of 150 us without a supply ramp mended the
  low range but failed at 10 mA; (3) a resistive load mended every point,
  but it raised pm_low_full at ss_m40c_1v05 from 53.8 to 84.4 deg, which
  would ease the row, so it was not kept; (4) a power-up alone (no gmin
  stepping) had not settled the low range after 150 us.
- Fix: the nodeset on VOUT and VSNS, and a transient operating point of
  300 us. Its ramp was later found to swing the loads (next entry).

Transient operating points caught mid-swing
-------------------------------------------

- Symptom: in the ``accuracy`` mismatch runs at ss_m40c_1v05 and 1.05 V
  (extracted), 7 of 30 samples read 0.755 to -0.373 V at 300 uA in the low
  range, and others read 1 to 7 mV low at single points (mean less 3 sigma
  -0.13 to -0.34 V). ``stability`` at the same corner found VOUT at
  0.7877 V at 300 uA in the low range, 10 mV under the DC solution.
- Cause: every bad point had fallen back on ngspice's transient operating
  point, set to ``optran 1 1 1 300n 300u 20u``. Small test decks showed
  that ngspice 45 steps the voltage sources at once and scales the current
  sources by 0.5 (1 - cos(pi t / 20 us)), which is not held after the ramp,
  so the ideal load swung between zero and full every 40 us for the whole
  300 us. The state at 300 us was returned as the operating point. No
  circuit state was stuck: power-up transients of the failing samples, from
  0 V and from the false state, all regulate within 20 to 100 us and agree
  with the fixed bench to 0.1 mV.
- Fix: ``accuracy`` sweeps each range's load up from zero in one DC sweep
  (a B-source load in steps of 1/16 between the points), so that each point
  starts from the one before it, and the bench runs 2.5 times faster. Every
  sample regulates, and vout_low_mismatch reads 0.7758 V at ss_m40c_1v05.
  The transient operating point now ramps over its whole 300 us, so the
  loads rise from zero and arrive with no slope; ``stability`` at
  ss_m40c_1v05 then finds 0.7983 V at that point (pm_low_full 62.4 deg,
  was 61.1 at the false state).

Low-range margins of the drawn core
-----------------------------------

- Symptom: on the extracted core pm_low_light read 39.3 deg at tt and
  pm_low_full 41.4 deg at ff_85c_1v32 (46.7 and 47.8 at tt on the
  schematic).
- Cause: at 5 uA the inner loop through Cb closes near 320 kHz, about where
  the outer loop crosses (360 kHz). Some 7 deg went to ground capacitance
  spread over ten nets (at most 1.7 deg each, on GATE, FOLDL and LEVEL), so
  layout alone could not give the margin back. The light point asks for
  more Cb squared over CGATE times gm1, the full point for less.
- Attempts, each at tt on the extracted core (light / full, deg): CB1 15
  um 47.3 / 39.8; CB1 16.5 um 52.8 / 34.7; CGATE 10 to 20 um 48.2 / 32.0
  to 36.4 / 52.0; CZERO 14 to 32 um 43.7 / 38.3 to 37.6 / 46.6; RZERO
  halved 39.4 / 46.8; the best of a grid of CB1, CGATE and CZERO 47.0 /
  47.2; a variable PMOS capacitor on GATE 39.7 to 42.8 / 40.4 to 52.7.
- Fix: the tail at 0.7 of its mirror (MTAIL 1.4 um) and CGATE at 0.6 pF
  (20 um). Before the bias cell's start-up window this slowed the low
  range's start at ss_m40c_1v05 past the regulate window (76 us to the
  band); with the window vout_drawn holds there. The extracted margins
  then lie between 48.5 deg (tt, pm_low_light) and 101 deg at every corner in the clean run.
- Symptom: after that, 8 mismatch samples at ss_m40c_1v05 gave no figures
  (the transient operating point failed, time step too small, at the first
  point), and one at ff_85c_1v32 was read as a dead bias. Cause: the
  transient operating point took 1 us steps, too coarse for the start at
  -40 C; and the benches called the bias dead below 0.1 V, where the
  amplifier's diode sits at 0.0999 V at ff 85 C and 1.05 V. Fix: 300 ns
  steps (every point of the failing sample then converged), and a dead
  bias is one below 50 mV (a dead one reads 0 V).

Load steps of the drawn core
----------------------------

Scratch runs of ``loadstep`` at tt on the extracted core (undershoot,
release overshoot and range-load undershoot in mV): 81.6, 132.6 and 152.6
as extracted, against 62.3, 58.2 and 64.1 on the schematic.

- Symptom: release_overshoot and range_load_undershoot miss on the drawn
  core at every corner but ff_85c_1v32.
- Cause: the extracted wiring, not MPL's missing overlap. Putting
  pre_layout=1 back on MPL or on every device made every row worse (165.6
  and 177.5), while removing every extracted capacitor gave 47.5 and 47.9.
  Removing the capacitance of STARVED, RELEASE and RELEASEB alone brings
  the release to 84.9 mV. These nets carry about 100 fF, and STARVED is
  pulled down by one IPASS (0.5 uA), so the release fires about 100 ns
  after the peak. The range-load undershoot has no single net to blame.
- Attempts on the release: MSTARVE and MSTARVEREF both doubled (132.8);
  both four times (128.8); MSTARVEREF four times alone, a trip near 40 uA
  of MPS (81.1 in a scratch run, 84.7 at tt and 66.5 to 106.5 at the other
  corners on the drawn core). The last broke the range handover at
  ss_m40c_1v05 (range_load_undershoot 1154 mV, HI rising at 39.9 us with
  MPL still off), so it was taken out.
- A question that followed, in these runs VOUT moved 100 to 170 mV
  within 60 to 200 ns while the supply current stayed under 1.2 mA, was
  read as needing 25 to 100 mA into 50 pF. That arithmetic was wrong by a
  factor of a thousand: 100 mV in 60 ns on 50 pF takes 83 uA. A rerun of
  the tt load step on the extracted core (run "slew", the first run of
  ``loadstep`` with VOUT, GATE, LARGEGATE and the supply current saved)
  shows VOUT falling 57 mV in the first 29 ns of the edge, while the load
  has risen by only 0.3 mA and the supply current lags it by 40 to 100 uA.
  A separate run of the output capacitor alone charged to 1.989 V in
  100 ns on 1 mA, so it is 50 pF. The extracted load-step figures stand.

Crossings on the drawn core
---------------------------

- Symptom: ``make crossings`` on the extracted core found the high range
  refused by the guard at ff 85 C, 1.05 V with wcs passives (SINKR 118 to
  121 mV, under 4 kT/q), and pm_low_light at 37.4 deg at ff -40 C, 1.32 V
  with bcs passives.
- Cause: at ff 85 C the sink cascode's bias replica leaves M10 too little
  drain voltage. At ff -40 C and 5 uA in the low range the output pole
  lies near 20 to 40 kHz and the loop phase dips to -149 deg between
  100 and 200 kHz before the compensation zero lifts it again; the loop
  crosses at 302 kHz, inside the dip (tt crosses at about 270 kHz with
  48.4 deg).
- Fix: MCASN narrowed from 4 to 3 um, so it runs at 4/3 of the density of
  M8 and SINKR rises by about 8 to 11 mV. At ff 85 C, 1.05 V, wcs every
  margin is then measured (59.2 to 95.5 deg), and at ss_m40c_1v05 GATE
  keeps 34 mV inside the swing at 10 mA. The cold fast light-load margin
  is open (pending row crossings).
- Analysis of the cold fast case (Tian runs on the extracted core, low
  range): at 5 uA MPS carries 6 uA (gm 177 uS), so the output pole lies
  near 25 kHz, while the input pair runs at 20 nA a side (gm1 0.82 uS) and
  puts the zero of the path through Cb near 350 kHz. The loop crosses at
  300 kHz, in the dip between them. A larger Cb lifts pm_low_light but
  lowers the fold-node pole that bounds pm_low_full at 300 uA (Cb 1.5, 2
  and 3 times: 50.8, 59.9, 70.6 deg against 46.2, 42.5, 38.4 deg); RZERO
  and Cff do not reach it.
- Attempts on it, each outside CI: (1) a Miller capacitor CMILLER of
  0.28 pF from VSNS to GATE, always connected, gave 62.9 deg at the
  crossing and 59.5 deg or more on every stability row at the four
  corners, but low-range start-up at ss_m40c_1v05 no longer regulated
  within the 60 us run (VOUT 0.506 V at 300 uA), because the amplifier's
  tens of nanoamps must also pull VOUT's rise back off GATE, and
  enable_settle at tt rose to 27.4 us; (2) CMILLER switched in the low
  range only left pm_high_200u at 44.3 deg at the crossing, from the idle
  plate and hold resistor on GATE; (3) CMILLER of 0.14 and 0.2 pF gave
  about 53.8 deg at the crossing but still did not start at ss -40 C. None
  was kept. A switch that brings CMILLER in only after start-up, from the
  bias cell, is the next step.
- ``make crossings`` now also runs ff -40 C, 1.05 V with bcs passives,
  the other end of the supply range, where pm_low_light misses with
  40.2 deg from the same dip.

Layout script sizes
-------------------

- Symptom: RGATE, RSLOWHI and RSLOWHIB were extracted as 12 units of
  116 um, 1392 um against 1400 um in the source. LVS did not see it,
  because it does not compare resistor bodies.
- Cause: the unit length was divided in integer arithmetic when the source
  length was a whole number.
- Fix: floating-point division (12 units of 116.67 um). The bias and pass
  blocks also read every size from the sources now, as the amplifier did,
  and a device missing from a source stops the script (tcltest cases in
  ``tests/layout_source.test``). Magic exits 0 after a script error, so the
  layout rule reads its log and fails on it.

Load-step figures voided by the early step
------------------------------------------

- Symptom: at ss_85c_1v05 ``loadstep`` gave no figure at all, and the
  rows undershoot, settling and release_overshoot failed with
  range_load_undershoot.
- Cause: the deck ran the settled step and the step 20 us after RANGE
  rises, and the guard exits non-zero when any figure of a run is refused.
  VOUT sat at 0.7643 V before the early step, so that refusal voided the
  settled step's figures, which had passed the guard (98.9 mV, 1.34 us).
- Fix: the early step has a deck of its own, ``range_load``. Its row still
  fails on the refusal.

High range after RANGE rises
----------------------------

- Symptom: after RANGE rose, VOUT sat 10 to 35 mV low for tens of
  microseconds (0.7666 V at tt and 0.7643 V at ss_85c_1v05 20 us after the
  edge), so the load step drawn then read 153 mV at tt and was refused at
  ss 85 C. At ss_m40c_1v05 HI rose only after that step (1155 mV), and
  start-up in the high range took 42.5 us there.
- Cause: the high-range sections of sources, sinks and cascode bias faded
  in through RJOIN from the main lines, about 40 us for the sources and
  10 us for the sinks. The sink sections drew their gate charge from SINKL,
  which only the FOLDL branch feeds, and the sinks joined ahead of the
  sources, which is an offset while they fade. At ss -40 C the join switch
  conducted only once SLOWHIB was under about 0.1 V.
- Attempts, each on the load step 20 us after RANGE: splitting the sink
  join between SINKL and SINKR (CASBASE shorted, VOUT 0.30 V); joins on HI
  (glitches of +67 and -60 mV); joins on SLOWHI with a faster range delay
  (65.6 and 68.8 mV on the schematic, 86.7 mV extracted at tt, refused at
  ss -40 C by MPL's handover).
- Fix: the sections run on diode lines of their own, fed by a new bias
  output, IAMPH, only while HI is high (MAMPHI), and through the start-up
  window into IAMP. The main lines keep their current in both ranges. The
  source sections follow their diode line through RSECTIONS (100 kOhm), the
  sink diode is fed at 0.6 of the source sections from the leading diode
  line, and on the fall the sources fade out through RSECTSLOW with the
  sinks slightly ahead (cutting everything at once collapsed the fold
  nodes to VIN). The cascode-bias section is switched at its drain with
  its gate on CASBASE, since a gate on the sink section line starved it at
  ff. The range delay and the bias cell's high-range gate are faster (HI
  6.3 us after RANGE at tt, 12.8 us at ss -40 C). The early load step then
  reads 81.0 mV at tt, 99.7 mV at ss_m40c_1v05 and 97.7 mV at
  ss_85c_1v05. RSECTIONS is sensitive: 200 kOhm collapsed the loop and
  50 kOhm gave -90 mV. Start-up at ss_m40c_1v05 also came down, from 30.7
  to 42.5 us to 23.0 to 34.5 us over the four enable runs (run "ci6"); the
  slowest is now the low range at 300 uA, where GATE stays at VIN for
  about 13 us after EN on the low-range current (pending row
  enable_settle).
- Cost: the high range sits 5 to 12 mV lower than before, because M9
  takes the rest of the fold branch at a density that M10 does not see,
  and pm_high_full fell from 70.9 to 55.5 deg at tt.
- Symptom: the README allowed full load 20 us after RANGE rises. A run
  outside the project's benches, at ss -40 C, 1.32 V with wcs passives and
  EN from a two-inverter CMOS gate, found that step over 120 mV.
  ``range_load`` ran only at the locked corners, with EN through 10 kOhm.
  With EN and RANGE through 10 kOhm, a scratch run at that crossing read
  108.0 mV.
- Cause: at ss -40 C HI rises about 13 us after RANGE and the sections
  are in some 6 us later, so 20 us left about a microsecond.
- Fix: the README allows full load 30 us after RANGE rises. ``range_load``
  draws the step then, with EN and RANGE from CMOS gates, and starts the
  regulator from EN, because with EN high from a CMOS gate at the
  operating point ngspice's transient fallback failed at ss -40 C, 1.32 V.
  Run "rl30" reads 80.2 mV at tt and 34.9 to 97.6 mV at the other
  corners, and ``make crossings`` 44.6 to 104.9 mV (68.6 mV at ss -40 C,
  1.32 V).

Full load after EN with RANGE high
----------------------------------

- Symptom: the README allowed the full load as soon as the output had
  settled after EN with RANGE high. ``range_load`` with RANGE high at
  0.5 us, EN at 1 us and the step drawn 11 us after EN read 195.8 mV at
  tt, extracted, below the output over the microsecond before the step
  (169.7 mV below the settled 0.7946 V). In the same deck without that
  step, the output settled within 2 % 10.63 us after EN.
- Cause: after EN with RANGE high the output comes up and settles on the
  low-range path. HI rises about 6.6 us after EN at tt, and the
  amplifier's high-range sections are in some 6 us later, so settling says
  nothing about the high range. No bench drew the load step after EN with
  RANGE high.
- Fix: no circuit change. The README allows the full load 30 us after EN
  with RANGE high, as after RANGE rises. ``range_load`` draws that step in
  a second run, held by the project row enable_load_undershoot. Run
  "el30" reads 80.5 mV at tt and 34.9 to 97.5 mV at the other corners,
  and ``make crossings`` 44.7 to 106.3 mV (at ss 85 C, 1.05 V with fast
  passives).

Extracted netlist that changed from run to run
----------------------------------------------

- Symptom: ``.ci/run`` on a clean clone of 9c670f6 failed
  vout_low_mismatch and vout_high_mismatch: at ss_m40c_1v05, 1.05 V,
  mismatch sample 17 of ``accuracy`` gave no value, because the DC sweep
  of the high range found no operating point at vstep 0.9375 and
  ngspice's transient fallback stopped with "timestep too small". The run
  before it, on 502de2c, had a value for every sample, and no circuit or
  layout had changed between them.
- Cause: Magic writes the coupling capacitors of the extraction in an
  order, and with their terminals in an order, that differ from run to
  run. Two extractions of the same layout held the same devices and
  capacitors, in other orders. The order sets ngspice's node numbering,
  and this sample's operating-point search converged in one order and not
  in the other. Rerun by hand on the failing netlist, it failed again.
- Fix: ``layout/extract.tcl`` sorts each capacitor's terminals and the
  capacitors themselves, so that two extractions of one layout give the
  same file. ``accuracy`` with its 30 samples at ss_m40c_1v05 then gave a
  value for every sample (vout_low_mismatch 0.7812 V, vout_high_mismatch
  0.8159 V, 3 sigma). The search itself is no more robust than before: a
  changed layout can meet such a sample again.

Cases outside the rows
----------------------

Runs of ``make usage`` on the extracted core (run "usage1"). The figures
are in the README.

- Symptom: a low-range step from 5 to 300 uA in 1 us takes the output
  through ground at tt and both ss corners. From 5 uA, the high-range step
  to 10 mA undershoots by 174 to 420 mV, and a range change under 300 uA
  moves the output by up to 382 mV.
- Symptom: with EN low, the core draws 1 to 154 uA from VIN (VOUT at 0 V),
  and at ff 85 C, 1.32 V the quiescent current is 140 uA in the low range
  and 367 uA in the high range.
- Cause: not analysed yet. No row of the specification holds these cases.
- Fix: open. The three misses stand in the pending list, and the README
  gives every figure.
