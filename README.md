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
of nine units on gate lines of their own, joined to the main lines
through resistors, so every device keeps its current density in both
ranges. MPL is driven from a cascoded replica diode (1/533 of MPL) through
RSLOW, and a release path lifts MPL's gate when MPS starves. The core
(everything but the output capacitor) is drawn in Magic and every row is
simulated on its extracted netlist.

```
             +------------------------------------------------------------------+
EN ----+---->| cinreg_bias: constant-gm core, start-up, RC range delay -> HI     |
RANGE -+     |   IAMP 0.1 / 1 uA, IPASS 0 / 0.5 uA (ramped over a few us)       |
             +------------------+---------------------------+-------------------+
                                | IAMP                      | IPASS, HI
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

The drawn core (`make png`, from the GDS of `make layout`), 1.4 by 0.7
mm: the pass stage at the bottom with MPL in two halves about MPS, the
amplifier above it in its guard rings with the divider at its left, and
the bias at the top. Each net between blocks runs on a Metal5 column of
the channel at the left.

## Results

All figures are from `signoff run signoff/cinreg.toml` on the schematic
(the four leaf cells netlisted from xschem, estimated wire loads in
`spice/cinreg_core.spice`). The typical column is tt 27 C 1.20 V, and the
worst column is the worst of the four corners of the specification (tt
27 C 1.20 V, ss -40 C 1.05 V, ss 85 C 1.05 V, ff 85 C 1.32 V). Rows that
are not met stand in `signoff/pending`.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| vout_typical | 0.768 to 0.832 V | 0.797 to 0.804 V | (typical only) | met |
| vout_corners | 0.768 to 0.832 V | 0.797 to 0.804 V | 0.697 V (ss 85 C, 5 mA) | pending |
| vout_low (1.05 and 1.32 V) | at least 0.768 V | 0.780 V | 0.425 V (ff 85 C, 1.05 V) | pending |
| vout_high (1.05 and 1.32 V) | at most 0.832 V | 0.808 V | 0.827 V (ff 85 C) | met |
| vout_low_mismatch, vout_high_mismatch | 0.768 to 0.832 V, 3 sigma | | -1.84 V and 1.23 V | pending |
| undershoot | at most 120 mV | 35 mV | 178 mV (ss 85 C) | pending |
| settling | at most 5 us | 0.38 us | 1.95 us (ss 85 C) | met |
| pm_low_light | at least 45 deg | 67 deg | 55 deg (ff 85 C) | met |
| pm_low_full | at least 45 deg | 52 deg | 45.2 deg (ss -40 C) | met |
| pm_high_light | at least 45 deg | 54 deg | 54 deg (tt) | met |
| pm_high_full | at least 45 deg | 68 deg | 60 deg (ff 85 C) | met |
| ramp_ringing | at most 8 mV | 0.8 mV | 10.2 mV (ff 85 C) | pending |
| iq_low | at most 4 uA | 2.55 uA | (typical only) | met |
| iq_high | at most 80 uA | 47 uA | (typical only) | met |
| range_switch | at most 40 mV | 27 mV | 167 mV (ff 85 C) | pending |
| enable_settle | at most 20 us | 8.4 us | 19.5 us (ss -40 C) | met |
| enable_overshoot | at most 5 % | 1.3 % | 8.6 % (ss 85 C) | pending |
| bias_start | at most 10 us | 0 us | 0.15 us (ss -40 C) | met |
| model_agreement | at most 20 % | | | pending, no model yet |
| iq_low_stretch (stretch) | at most 1.5 uA | 2.55 uA | | missed |
| undershoot_stretch (stretch) | at most 60 mV | 35 mV | 178 mV | missed |

The project adds rows of its own to the same configuration:

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| pm_high_150u | at least 45 deg | 61 deg | 61 deg (tt) | met |
| pm_high_200u | at least 45 deg | 53 deg | 53 deg (tt) | met |
| pm_high_1m | at least 45 deg | 66 deg | 61 deg (ff 85 C) | met |
| ramp_sustained_ripple | at most 1 mV | 0 mV | 0 mV | met |
| range_load_undershoot | at most 120 mV | 35 mV | 182 mV (ss 85 C) | pending |

Settling in `enable` counts from the middle of the EN edge. A start-up
time of 0 us in `bias_start` means that the core passed half its final
current before VIN reached 90 %.

## Setting up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`), ngspice 45 or later, xschem, tclsh with tcltest, and
`signoff`, the sign-off command that judges every row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

```
make sim     # main benches at typical, with their figures
make test    # CI: netlists, tcltest cases, signoff run, pending list
```

On an eight-core machine, `make sim` took 1.5 minutes and `make test`
4.7 minutes.

## Ports

| Port | Kind | Level | Function |
|---|---|---|---|
| VIN | supply | 1.05 to 1.32 V | input supply, bulk of every PMOS |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 0.8 V | pass-device drains and the output capacitor |
| VSNS | input | 0.8 V | feedback sense, joined to VOUT at the load |
| VREF | input | 0.6 V | reference, driven through 50 kOhm in the benches |
| EN | input | VIN-domain CMOS | high enables, low turns every current off and holds both pass gates at VIN |
| RANGE | input | VIN-domain CMOS | high selects the 10 mA range, low the 300 uA range |

The high range is released through an RC delay of 4 to 7 us after RANGE
rises (or after EN, with RANGE high). The full 10 mA load may be drawn
20 us after RANGE rises. Before that, the load must stay within the low
range.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/src/*.tcl` | leaf-cell descriptions, one device a line with the reason for its size |
| `xschem/*.sch` | leaf-cell schematics, generated from the descriptions by `xschem/gen/schgen.tcl` (`make schematics`) |
| `spice/` | hand-written core and top-level subcircuits |
| `benches/` | ngspice decks, one a bench |
| `meas/` | Tcl measurements: Tian's loop gain (`tian.tcl`) and the ringing window (`ring.tcl`) |
| `tests/` | tcltest cases (`tests/all.tcl`), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | configuration, the copied limits of the specification, the pending list |
| `doc/` | design review and design failures |

The leaf cells are `cinreg_bias`, `cinreg_amp`, `cinreg_pass` and
`cinreg_divider`. `spice/cinreg_core.spice` joins them with estimated wire
loads (20 fF on inner nets, 200 fF on MPL's gate and on VOUT), and
`spice/cinreg.spice` adds the output capacitor as sixteen cap_cmim units.
