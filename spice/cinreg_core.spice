* cinreg core: everything but the output capacitor

.subckt cinreg_core VIN VSS VOUT VSNS VREF EN RANGE
xbias VIN VSS EN RANGE HI HIB IAMP IAMPH IPASS cinreg_bias
xamp VIN VSS VREF FB VSNS GATE IAMP IAMPH HI HIB BOOST BOOST TOP cinreg_amp
xpass VIN VSS VOUT VSNS GATE EN HI IPASS LARGEGATE TOP cinreg_pass
xdivider VSNS FB VSS cinreg_divider

* The core is drawn (layout/cinreg_core.tcl). Its wiring comes with the
* netlist extracted from the layout, so the estimated wire loads are gone.
.ends cinreg_core
