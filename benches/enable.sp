* cinreg enable with VIN up, each range at minimum and full load

.include spice/cinreg_core.spice
.include spice/cinreg.spice

.param range=0 rload=160k

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k

* EN RISES AT 5 US WITH A 100 NS EDGE
ven en_src 0 pwl(0 0 5u 0 5.1u {vdd})
ren en_src en 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
rload vout 0 {rload}
btemp celsius 0 v = temper

* Start-up is judged at the end of each run, since VOUT is 0 V before EN
* rises. Figures go to guard.txt for meas/guard.tcl.
*
* Internal steps are capped at 20 ns. At tt the figures agreed with a
* 10 ns cap within 0.03 us and 0.02 %, in about half the time.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)

* Each run: range, load resistor (5 uA or full load at 0.8 V).
compose ranges values 0 0 1 1
compose loads values 160k 2.667k 160k 80
set names = ( low_light low_full high_light high_full )
let index = 0
foreach name $names
  let r = ranges[index]
  let l = loads[index]
  alterparam range = $&r
  alterparam rload = $&l
  reset
  tran 10n 60u 0 20n
  if index = 0
    let temperature = v(celsius)[0]
    echo temp $&temperature > guard.txt
  end
  set line = ( point $name )
  foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
    meas tran probe find v($node) at=59.9u
    set line = ( $line $&probe )
    unlet probe
  end
  echo $line >> guard.txt
  let vv = v(vout)
  let tt = time
  meas tran vfinal avg v(vout) from=55u to=60u
  meas tran vpeak max v(vout) from=5u to=60u

  * Settling to 2 % of the final value, from the middle of the EN edge.
  let band = 0.02 * vfinal
  let point = length(tt) - 1
  let tlast = 5.05u
  while point >= 0
    if tt[point] < 5.05u
      break
    end
    if abs(vv[point] - vfinal) > band
      let tlast = tt[point]
      break
    end
    let point = point - 1
  end
  let settle = (tlast - 5.05u) * 1e6
  let overshoot = 100 * (vpeak - vfinal) / vfinal
  if overshoot < 0
    let overshoot = 0
  end
  echo "enable: range $&r load $&l final $&vfinal"
  echo figure settle_us $&settle $name >> guard.txt
  echo figure overshoot_pct $&overshoot $name >> guard.txt
  unlet vfinal vpeak
  let index = index + 1
end
.endc

.end
