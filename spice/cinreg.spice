* cinreg: core and the 50 pF output capacitor

.subckt cinreg VIN VSS VOUT VSNS VREF EN RANGE
xcore VIN VSS VOUT VSNS VREF EN RANGE cinreg_core
xcout VOUT VSS cinreg_cout
.ends cinreg

* OUTPUT CAPACITOR
* Sixteen 3.1 pF cap_cmim units, repeated rather than multiplied so that
* each keeps its own mismatch draw. A bench of the drawn core places the
* core and this capacitor side by side, so that signoff finds the core's
* instance and reaches its inner nets in the extracted netlist.
.subckt cinreg_cout VOUT VSS
xcout1 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout2 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout3 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout4 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout5 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout6 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout7 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout8 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout9 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout10 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout11 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout12 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout13 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout14 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout15 VOUT VSS cap_cmim w=45.6u l=45.6u
xcout16 VOUT VSS cap_cmim w=45.6u l=45.6u
.ends cinreg_cout
