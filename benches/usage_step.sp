* cinreg load step from 5 uA to the top of either range and back, 1 us edges

.include spice/cinreg_core.spice
.include spice/cinreg.spice

* range is set by the run: make usage sweeps it over 0 and 1
.param full = {range > 0.5 ? 10m : 300u}

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
btemp celsius 0 v = temper

* LOAD: 5 UA, UP AT 40 US, DOWN AT 61 US
iload vout 0 pwl(0 5u 40u 5u 41u {full} 61u {full} 62u 5u)

* A step that no row holds: from the lightest load, in the low range as
* well. Figures go to guard.txt for meas/guard.tcl.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)
tran 5n 90u 0 20n
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt

* GUARD POINTS: BEFORE THE STEP, END OF THE FULL LOAD, END OF THE RUN
set points = ( before loaded released )
compose instants values 39.9u 60.9u 89.9u
let index = 0
foreach point $points
  let instant = instants[index]
  set line = ( point $point )
  foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
    meas tran probe find v($node) at=$&instant
    set line = ( $line $&probe )
    unlet probe
  end
  echo $line >> guard.txt
  let index = index + 1
end

meas tran vbefore avg v(vout) from=35u to=40u
meas tran vlowest min v(vout) from=40u to=61u
meas tran vpeak max v(vout) from=61u to=90u
meas tran vreleased avg v(vout) from=85u to=90u
let undershoot = (vbefore - vlowest) * 1000
let overshoot = (vpeak - vreleased) * 1000
echo figure step_undershoot_mv $&undershoot before >> guard.txt
echo figure step_overshoot_mv $&overshoot released >> guard.txt
.endc

.end
