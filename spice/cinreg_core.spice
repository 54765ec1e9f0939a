* cinreg core: everything but the output capacitor

.subckt cinreg_core VIN VSS VOUT VSNS VREF EN RANGE
xbias VIN VSS EN RANGE HI HIB IAMP IPASS cinreg_bias
xamp VIN VSS VREF FB VSNS GATE IAMP HI HIB BOOST BOOST TOP cinreg_amp
xpass VIN VSS VOUT VSNS GATE EN HI IPASS LARGEGATE TOP cinreg_pass
xdivider VSNS FB VSS cinreg_divider

* ESTIMATED WIRE LOADS
xwire_gate GATE VSS cparasitic c=20f
xwire_fb FB VSS cparasitic c=20f
xwire_iamp IAMP VSS cparasitic c=20f
xwire_ipass IPASS VSS cparasitic c=20f
xwire_hi HI VSS cparasitic c=20f
xwire_top TOP VSS cparasitic c=20f
xwire_large LARGEGATE VSS cparasitic c=200f
xwire_out VOUT VSS cparasitic c=200f
xwire_sense VSNS VSS cparasitic c=20f
.ends cinreg_core
