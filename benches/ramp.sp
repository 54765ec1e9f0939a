* cinreg high-range load ramp 20 uA to 1 mA and back over 50 us

.include spice/cinreg_core.spice
.include spice/cinreg.spice

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
rrange vin range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
btemp celsius 0 v = temper

* LOAD: RAMP FROM 20 US, HOLDS OF 60 US
* Each hold is 60 us, so that its last 40 us, where ripple is judged down to
* 50 kHz, start 20 us after the ramp ends.
iload vout 0 pwl(0 20u 20u 20u 70u 1m 130u 1m 180u 20u)

* Internal steps are capped at 20 ns. At tt ring_mv and ripple_mv agreed
* with a 5 ns cap within 0.01 mV, in a quarter of the time.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)
tran 5n 240u 0 20n
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(vout)

* GUARD BEFORE THE RAMP
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt
set line = ( point before )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=19.9u
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
echo needs * before >> guard.txt

* SPANS FOR THE RINGING MEASUREMENT
let start = 20u
let high_start = start + 50u
let high_end = start + 110u
let low_start = start + 160u
let low_end = start + 220u
echo hold high $&high_start $&high_end > ramp_times.txt
echo hold low $&low_start $&low_end >> ramp_times.txt
echo record $&start $&low_end >> ramp_times.txt
.endc

.end
