* cinreg load step 0.1 to 10 mA, 1 us edges, 30 us after RANGE or after EN with RANGE high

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
* EN RISES AT 1 US, RANGE AT RANGE_RISE: 60 US, THEN 0.5 US (SEE .CONTROL)
.param range_rise=60u load_rise=90u
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
xen en_src en vin driver
vrange range_src 0 pwl(0 0 {range_rise} 0 {range_rise+0.1u} {vdd})
xrange range_src range vin driver
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
btemp celsius 0 v = temper

* LOAD: 0.1 MA, UP AT LOAD_RISE: 90 US, THEN 31 US
* The 0.1 mA is a resistor, so that the regulator that is off at the
* operating point is not pulled below ground.
rload vout 0 8k
iload vout 0 pwl(0 0 {load_rise} 0 {load_rise+1u} 9.9m)

* The load step of the loadstep bench, drawn as soon as the README's Ports
* section allows full load: 30 us after RANGE rises (EN 59 us before), then,
* in a second run, 30 us after EN with RANGE high before EN. It has a deck
* of its own, so that a refusal here leaves the settled step's figures
* standing. Figures go to guard.txt for meas/guard.tcl.
*
* The regulator starts from EN, as in the chip. With EN high from a CMOS
* gate at the operating point, ngspice's transient fallback failed at
* ss -40 C, 1.32 V.
*
* Internal steps are capped at 20 ns, as in the loadstep bench.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.hi) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)
tran 5n 111u 0 20n
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt

set line = ( point early )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=89.9u
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
meas tran vbefore avg v(vout) from=85u to=90u
meas tran vlowest min v(vout) from=90u to=111u
let range_undershoot = (vbefore - vlowest) * 1000
echo figure range_undershoot_mv $&range_undershoot early >> guard.txt

* RANGE HIGH BEFORE EN, STEP 30 US AFTER EN
* The settled output is read over the microsecond before the step.
* The times are kept as variables, because the new run's plot does not
* hold the first run's vectors.
let step = 31e-6
set enable_step = $&step
let time = step - 1e-6
set enable_before = $&time
let time = step - 0.1e-6
set enable_probe = $&time
let time = step + 21e-6
set enable_stop = $&time
alterparam range_rise=0.5u
alterparam load_rise=$enable_step
reset
tran 5n $enable_stop 0 20n

set line = ( point enabled )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=$enable_probe
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
meas tran vsettled avg v(vout) from=$enable_before to=$enable_step
meas tran vdip min v(vout) from=$enable_step to=$enable_stop
let enable_undershoot = (vsettled - vdip) * 1000
echo figure enable_undershoot_mv $&enable_undershoot enabled >> guard.txt
.endc

.end
