# cinreg

cinreg is a capless low-dropout regulator IP on IHP SG13G2 (sg13_lv
devices). It regulates a 1.05 to 1.32 V supply down to 0.8 V for the
always-on domain of a sensor-node chip, with a 50 pF cap_cmim output
capacitor inside the IP. Two parallel PMOS pass devices are steered by
load-current sensing. A small device (MPS) carries light load, and above
about 120 uA the sensed excess of its current brings in a large device
(MPL) through a slow RC path. A range pin selects a 300 uA range with a
few microamps of quiescent current, or a 10 mA range.

The error amplifier is an NMOS-input folded cascode whose output-side
cascode is regulated by a small booster, so the fold current stays near
the pair current. Its folded sources and sinks have high-range sections
of nine units on gate lines with diodes of their own. The bias cell feeds
them with the high-range part of the amplifier's current (IAMPH) while HI
is high, so the main bias lines keep their current and voltage in both
ranges. The sink sections run at 0.6 of the source sections' current, and
the sink diode M9 takes the rest of the fold branch. MPL is driven from a
cascoded replica diode (1/533 of MPL) through RSLOW, and a release path
lifts MPL's gate when MPS starves. The core (everything but the output
capacitor) is drawn in Magic and every row is simulated on its extracted
netlist.

```
             +------------------------------------------------------------------+
EN ----+---->| cinreg_bias: constant-gm core, start-up, RC range delay -> HI     |
RANGE -+     |   IAMP 0.1 uA, IAMPH 0 / 0.9 uA, IPASS 0 / 0.5 uA                |
             +------------------+---------------------------+-------------------+
                                | IAMP, IAMPH               | IPASS, HI
             +------------------v-----------+   +-----------v-------------------+
VREF ------->| cinreg_amp: NMOS-input       |   | cinreg_pass: MPS (40 um),     |
 (50 kOhm)   | folded cascode, regulated    |-->| sense 1/10, threshold, 1/533  |---+--> VOUT
             | cascode, sectioned loads,    |GATE replica diode, 370 kOhm,   |   |
             | Cb 0.28 pF into FOLDR        |   | MPL (800 um), release, sinks  |  === 50 pF
             +---^---------------^----------+   +-------------------------------+   |
                 | FB            | Cb                                               |
             +---+---------------+----------+                                       |
             | cinreg_divider: rhigh 1:3,   |<----------- VSNS (joined to VOUT at the load)
             | Cff 0.6 pF                   |
             +------------------------------+
```

![Drawn core](doc/layout.png)

The drawn core (`make png`, from the GDS of `make layout`), 1.9 by 0.7
mm: the pass stage at the bottom with MPL in two halves about MPS, the
amplifier above it in its guard rings with the divider at its left, and
the bias at the top. Each net between blocks runs on a Metal5 column of
the channel at the left.

## Results

Every figure below is from run "ci6": `.ci/run` on a clean clone of
revision 84737fa (`signoff run signoff/cinreg.toml` and `signoff run
signoff/cinreg_core.toml`), except the range_load_undershoot and
enable_load_undershoot rows, which are from run "el30": `signoff sim
signoff/cinreg.toml range_load --corner CORNER --samples 0` at each corner
on revision 9037e75, with each step drawn at the delay that the Ports
section gives. Every one is simulated on the drawn core, extracted by
`make extracted`; none comes from the schematic.
The corners are tt 27 C 1.20 V, ss -40 C 1.05 V, ss 85 C 1.05 V and ff
85 C 1.32 V.
Every row that is not met stands in `signoff/pending`, with its reason.
The output over line, load and mismatch, the load step, the phase and
booster margins, the ringing rows and the quiescent current are met at
every corner. The release of the load, the range change and start-up
after EN are not.

| Row | Limit | tt | ss -40 C | ss 85 C | ff 85 C | Status |
|---|---|---|---|---|---|---|
| vout_typical | 0.768 to 0.832 V | 0.7947 to 0.8007 V | | | | met |
| vout_corners | 0.768 to 0.832 V | 0.7947 to 0.8007 V | 0.7963 to 0.7987 V | 0.7903 to 0.8013 V | 0.7905 to 0.8017 V | met |
| vout_low (1.05 and 1.32 V) | at least 0.768 V | 0.794 V | 0.796 V | 0.790 V | 0.788 V | met |
| vout_high (1.05 and 1.32 V) | at most 0.832 V | 0.801 V | 0.800 V | 0.803 V | 0.802 V | met |
| vout_low_mismatch (3 sigma, 30 samples) | 0.768 to 0.832 V | 0.785 to 0.804 V | 0.781 to 0.809 V | 0.781 to 0.801 V | 0.780 to 0.799 V | met |
| vout_high_mismatch (3 sigma, 30 samples) | 0.768 to 0.832 V | 0.786 to 0.815 V | 0.785 to 0.816 V | 0.788 to 0.816 V | 0.790 to 0.813 V | met |
| undershoot | at most 120 mV | 80.6 mV | 80.2 mV | 97.3 mV | 35.0 mV | met |
| settling | at most 5 us | 1.03 us | 2.43 us | 0.81 us | 0.29 us | met |
| pm_low_light | at least 45 deg | 48.6 deg | 59.4 deg | 55.9 deg | 59.7 deg | met |
| pm_low_full | at least 45 deg | 54.8 deg | 62.5 deg | 66.0 deg | 50.9 deg | met |
| pm_high_light | at least 45 deg | 76.9 deg | 82.7 deg | 79.8 deg | 109.7 deg | met |
| pm_high_full | at least 45 deg | 55.4 deg | 56.8 deg | 56.6 deg | 63.4 deg | met |
| ramp_ringing | at most 8 mV | 2.31 mV | 5.73 mV | 2.89 mV | 0.23 mV | met |
| iq_low | at most 4 uA | 3.82 uA | | | | met |
| iq_high | at most 80 uA | 44.5 uA | | | | met |
| range_switch | at most 40 mV | 65.0 mV | 99.7 mV | 71.4 mV | 95.0 mV | pending |
| enable_settle | at most 20 us | 14.4 us | 34.5 us | 18.3 us | 8.2 us | pending |
| enable_overshoot | at most 5 % | 8.3 % | 0.65 % | 3.9 % | 50.5 % | pending |
| bias_start | at most 10 us | 0 us | 0 us | 0 us | 0 us | met |
| vout_drawn (core configuration) | 0.768 to 0.832 V | met | met | met | met | met |
| model_agreement | at most 20 % | | | | | pending, no model yet |

The project's own rows:

| Row | Limit | tt | ss -40 C | ss 85 C | ff 85 C | Status |
|---|---|---|---|---|---|---|
| pm_high_150u | at least 45 deg | 88.1 deg | 60.6 deg | 92.0 deg | 84.0 deg | met |
| pm_high_200u | at least 45 deg | 58.0 deg | 61.1 deg | 74.8 deg | 79.9 deg | met |
| pm_high_1m | at least 45 deg | 66.2 deg | 81.8 deg | 73.0 deg | 69.3 deg | met |
| booster_margin_* | at least 45 deg | 93 to 105 deg | 73 to 99 deg | 91 to 106 deg | 79 to 106 deg | met |
| ramp_sustained_ripple | at most 1 mV | 0.0005 mV | 0.0011 mV | 0.0005 mV | 0 mV | met |
| range_load_undershoot | at most 120 mV | 80.1 mV | 80.2 mV | 97.6 mV | 34.9 mV | met |
| enable_load_undershoot | at most 120 mV | 80.5 mV | 80.2 mV | 97.5 mV | 34.9 mV | met |
| release_overshoot | at most 120 mV | 132.7 mV | 149.2 mV | 148.8 mV | 60.6 mV | pending |

signoff noted that some operating points of the accuracy, stability,
range-switch and booster benches converged only through
ngspice's transient fallback (the accuracy sweeps at no load, the others
at ss -40 C). That fallback is a 300 us power-up whose loads ramp over the
whole run, and each bench's guard checks the loop before any figure. The
range-load bench starts the regulator from EN and needs no fallback.

The core's configuration passed whole: zero DRC errors, an LVS match, the
project's kit-rule script and the planted layout fault. The planted
Miller fault of the regulator's configuration is caught by pm_high_full.

The crossings of the specification's ranges that no locked corner holds
are run outside CI by `make crossings`, whose report is "Crossings of the
specification's ranges". In its run on revision 9037e75, pm_low_light
misses at ff -40 C at both ends of the supply range, with fast passives
(37.5 deg at 1.32 V, 40.2 deg at 1.05 V). Every other row is met at the
seven crossings, range_load_undershoot (at most 104.9 mV) and
enable_load_undershoot (at most 106.3 mV) included, both at ss 85 C,
1.05 V with fast passives.

The rows of signoff/cinreg.toml run on netlists that `make extracted`
writes in build/pex. Magic extracts each drawn cell flat, with capacitance
only and the parallel fingers of every device merged, and the nets carry
the schematic's names, so that the benches' probes reach them. The
capacitors are written in a fixed order, so that one layout always gives
the same netlist. signoff takes each as the cell's `extracted` netlist
after matching it with the schematic and with Magic's capacitance.

## Setting up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`), ngspice 45 or later, xschem, tclsh with tcltest, and
`signoff`, the sign-off command that judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make sim     # main benches at typical on the extracted core, with their figures
make test    # CI: netlists, tcltest cases, signoff run, pending list
```

Both need magic, netgen and KLayout as well, for the layout, its checks
and the extraction (and `make png`). `make sim` runs every bench and then
fails (make exits 2) if any missed a row or failed, naming them. At
typical that is `loadstep`, whose release_overshoot is pending. `.ci/run` (which runs
`make test`) took 17 minutes on the eight-core machine for the run above,
both configurations included.

## Ports

| Port | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 1.05 to 1.32 V | input supply, bulk of every PMOS |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 0.8 V | pass-device drains and the output capacitor |
| VSNS | input | 0.8 V | feedback sense, joined to VOUT at the load |
| VREF | input | 0.6 V | reference, driven through 50 kOhm in the benches |
| EN | input | VIN-domain CMOS | high enables, low turns the regulator off and holds both pass gates at VIN |
| RANGE | input | VIN-domain CMOS | high selects the 10 mA range, low the 300 uA range |

The high range is released through an RC delay after RANGE rises (or
after EN, with RANGE high), and not before the high-range pass current is
up. On the drawn core HI rises about 6 us after RANGE at typical and 13 us
at ss -40 C, and the amplifier's sections are in some 6 us later. The full
10 mA load may be drawn 30 us after RANGE rises. After EN with RANGE high,
the full load may likewise be drawn 30 us after EN, and not before,
because the output settles before the high range is in. Until then, in
either case, the load must stay within the low range. A RANGE pulse
shorter than this release delay still releases the high range after RANGE
has fallen, and the output then falls much further than the range_switch
figures. Hold RANGE for longer than the delay. With EN low the supply
current is not bounded and can exceed the low range's quiescent current.

## Cases outside the rows

An integrator meets cases that no row of the specification holds. We ran
them once on the extracted core with `make usage` (run "usage1", on
revision d370c79), and each load step is judged only after the guard has
found the loop with gain before it. Steps have 1 us edges, as in the
specification's load step.

| Case | tt | ss -40 C | ss 85 C | ff 85 C |
|---|---|---|---|---|
| Low range, 5 to 300 uA: undershoot | 1119 mV | 1169 mV | 1147 mV | 93.6 mV |
| High range, 5 uA to 10 mA: undershoot | 174.1 mV | 420.1 mV | 216.3 mV | 42.7 mV |
| High range, 10 mA to 5 uA: overshoot | 190.4 mV | 211.5 mV | 202.7 mV | 71.3 mV |
| RANGE rises under 300 uA: largest move | 90.9 mV | 173.4 mV | 106.3 mV | 157.5 mV |
| RANGE falls under 300 uA: largest move | 173.9 mV | 381.7 mV | 171.8 mV | 135.9 mV |
| Supply current, EN low, 160 kOhm load | 106.9 uA | 48.2 uA | 1.0 uA | 153.9 uA |
| Quiescent current, low range, 5 uA load | 3.82 uA | 0.73 uA | 4.74 uA | 140.0 uA |
| Quiescent current, high range, 5 uA load | 44.5 uA | 19.8 uA | 45.9 uA | 366.8 uA |

In the low range a full-range step in 1 us pulls the output through
ground at every corner but ff 85 C (the bench's ideal current sink takes
it below 0 V). Load in the low range must therefore rise slowly, and we
have not yet measured how slowly. From 5 uA, the high range misses the
120 mV of the specification's step from 0.1 mA, and a range change under
300 uA moves the output far more than the 40 mV that the specification
sets under 100 uA. The quiescent current is bounded only at typical, and
at ff 85 C, 1.32 V it is some 37 times the typical low-range figure. The
three misses stand in `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/src/*.tcl` | leaf-cell descriptions, one device a line with the reason for its size |
| `xschem/*.sch` | leaf-cell schematics, generated from the descriptions by `xschem/gen/schgen.tcl` (`make schematics`) |
| `spice/` | hand-written core and top-level subcircuits |
| `benches/` | ngspice decks, one a bench |
| `meas/` | Tcl measurements: Tian's loop gain (`tian.tcl`) and the ringing window (`ring.tcl`) |
| `layout/` | Magic Tcl layout script of the core, the project's extraction (`extract.tcl`, `extract_names.py`, `make extracted`), the kit-rule script (`kit_rules.py`), the PNG writer |
| `crossings/` | configuration and report of the runs at the crossings of the specification's ranges (`make crossings`, outside CI) |
| `usage/` | configuration of the runs of cases that no row holds (`make usage`, outside CI) |
| `tests/` | tcltest cases (`tests/all.tcl`), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configuration, the copied limits of the specification, the pending list |
| `doc/` | design review, design failures, crossings report, layout picture |

The leaf cells are `cinreg_bias`, `cinreg_amp`, `cinreg_pass` and
`cinreg_divider`. `spice/cinreg_core.spice` joins them, and
`spice/cinreg.spice` adds the output capacitor (`cinreg_cout`, sixteen
cap_cmim units). The benches place the core and the output capacitor side
by side, so that the core's inner nets are reached in the schematic and in
the extracted netlist alike.
