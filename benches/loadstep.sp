* cinreg high-range load step 0.1 to 10 mA with 1 us edges

.include spice/cinreg_core.spice
.include spice/cinreg.spice

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
vrange range_src 0 {vdd}
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
btemp celsius 0 v = temper

* LOAD: 0.1 MA, UP AT 40 US, DOWN AT 61 US
iload vout 0 pwl(0 100u 40u 100u 41u 10m 61u 10m 62u 100u)

* Figures go to guard.txt, never to this log: meas/guard.tcl prints each one
* only when the loop had gain at the points that it names.
*
* Internal steps are capped at 20 ns. At tt the figures agreed with a 5 ns
* cap within 0.5 mV and 0.01 us, in a third of the time.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.hi) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)

* SETTLED HIGH RANGE
tran 5n 80u 0 20n
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt

* GUARD POINTS: BEFORE THE STEP, END OF THE HIGH LOAD, END OF THE RUN
set points = ( before loaded released )
compose instants values 39.9u 60.9u 79.9u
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

let vv = v(vout)
let tt = time
meas tran vbefore avg v(vout) from=35u to=40u
meas tran vlowest min v(vout) from=40u to=61u
meas tran vloaded avg v(vout) from=58u to=61u
meas tran vpeak max v(vout) from=61u to=80u
meas tran vreleased avg v(vout) from=75u to=80u
meas tran hion find v(xcore.hi) at=39u

* Settling runs from the start of the edge to the last sample outside 1 %
* of the final value, searched back from the end of the high-load span.
let band = 0.01 * vloaded
let index = length(tt) - 1
let tlast = -1
while index >= 0
  if tt[index] < 61u
    if tt[index] < 40u
      break
    end
    if abs(vv[index] - vloaded) > band
      let tlast = tt[index]
      break
    end
  end
  let index = index - 1
end
if hion > 0.5 * v(vin)[0]
  let undershoot = (vbefore - vlowest) * 1000
  let settle = (tlast - 40u) * 1e6
  if tlast < 0
    let settle = 0
  end
  let release = (vpeak - vreleased) * 1000
  if release < 0
    let release = 0
  end
  echo figure undershoot_mv $&undershoot before >> guard.txt
  echo figure settle_us $&settle before loaded >> guard.txt
  echo figure release_overshoot_mv $&release loaded released >> guard.txt
else
  echo "loadstep: high range not on before the step"
end
.endc

.end
