* cinreg output after power-up in each range

.include spice/cinreg_core.spice
.include spice/cinreg.spice

.param range=0 rload=8k

* SUPPLY RAMP, EN AND RANGE FOLLOW IT
vin vin 0 pwl(0 0 10u {vdd})
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
brange range_src 0 v = {range} * v(vin)
rrange range_src range 10k
* cinreg as its core and output capacitor, so that inner nets of the core are
* reached as xcore.xamp.n both in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
rload vout 0 {rload}
btemp celsius 0 v = temper

* Each range is judged at the end of its run. Figures go to guard.txt for
* meas/guard.tcl.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)

* LOW RANGE, 100 UA
alterparam range = 0
alterparam rload = 8k
reset
tran 20n 60u
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt
meas tran vout_low avg v(vout) from=50u to=60u
set line = ( point low )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=59.9u
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
echo figure vout $&vout_low low >> guard.txt

* HIGH RANGE, 5 MA
alterparam range = 1
alterparam rload = 160
reset
tran 20n 60u
meas tran vout_high avg v(vout) from=50u to=60u
set line = ( point high )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=59.9u
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
echo figure vout $&vout_high high >> guard.txt
.endc

.end
