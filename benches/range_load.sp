* cinreg load step 0.1 to 10 mA with 1 us edges, 30 us after RANGE rises

.include spice/cinreg_core.spice
.include spice/cinreg.spice

* VIN-DOMAIN CMOS DRIVERS
.subckt driver in out vdd
xpfirst middle in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnfirst middle in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xpsecond out middle vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xnsecond out middle 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ven en_src 0 {vdd}
xen en_src en vin driver
vrange range_src 0 pwl(0 0 20u 0 20.1u {vdd})
xrange range_src range vin driver
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
btemp celsius 0 v = temper

* LOAD: 0.1 MA, UP AT 50 US
iload vout 0 pwl(0 100u 50u 100u 51u 10m)

* The load step of the loadstep bench, drawn as soon after RANGE rises as
* full load is allowed. It has a deck of its own, so that a refusal here
* leaves the settled step's figures standing. Figures go to guard.txt for
* meas/guard.tcl.
*
* Internal steps are capped at 20 ns, as in the loadstep bench.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.hi) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)
tran 5n 71u 0 20n
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt

set line = ( point early )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=49.9u
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
meas tran vbefore avg v(vout) from=45u to=50u
meas tran vlowest min v(vout) from=50u to=71u
let range_undershoot = (vbefore - vlowest) * 1000
echo figure range_undershoot_mv $&range_undershoot early >> guard.txt
.endc

.end
