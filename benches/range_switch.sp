* cinreg output move when RANGE changes under 100 uA

.include spice/cinreg_core.spice
.include spice/cinreg.spice

.param first=1
.param vother = {vdd < 1.2 ? 1.32 : 1.05}

* SUPPLY, MOVED ACROSS ITS RANGE BETWEEN JUDGED WINDOWS
vin vin 0 pwl(0 {vdd} 105u {vdd} 115u {vother})
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k

* RANGE: FALL, RISE, SUPPLY MOVE, FALL, RISE
vlevel level 0 pwl(0 {first} 20u {first} 20.1u 0 60u 0 60.1u 1 160u 1 160.1u 0 200u 0 200.1u 1)
brange range_src 0 v = v(level) * v(vin)
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
iload vout 0 100u
btemp celsius 0 v = temper

* Each transition is judged from its edge for 40 us, a window that holds no
* other edge and no supply move. Figures go to guard.txt for meas/guard.tcl.
*
* Internal steps are capped at 20 ns. At tt each step_mv agreed with a
* 10 ns cap within 0.05 mV, in about half the time.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)

* HIGH-RANGE START, BOTH DIRECTIONS AT EACH END OF THE SUPPLY RANGE
alterparam first = 1
reset
tran 10n 240u 0 20n
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt
set names = ( fall rise fall_moved rise_moved )
compose edges values 20u 60u 160u 200u
let index = 0
foreach name $names
  let edge = edges[index]
  let before = edge - 1u
  let after = edge + 40u
  set line = ( point $name )
  foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
    meas tran probe find v($node) at=$&before
    set line = ( $line $&probe )
    unlet probe
  end
  echo $line >> guard.txt
  meas tran vbefore find v(vout) at=$&before
  meas tran vmax max v(vout) from=$&edge to=$&after
  meas tran vmin min v(vout) from=$&edge to=$&after
  let step = 1000 * max(vmax - vbefore, vbefore - vmin)
  echo figure step_mv $&step $name >> guard.txt
  unlet vbefore vmax vmin
  let index = index + 1
end

* LOW-RANGE START, FIRST RISE
alterparam first = 0
reset
tran 10n 100u 0 20n
set line = ( point first_rise )
foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
  meas tran probe find v($node) at=59u
  set line = ( $line $&probe )
  unlet probe
end
echo $line >> guard.txt
meas tran vbefore_first find v(vout) at=59u
meas tran vmax_first max v(vout) from=60u to=100u
meas tran vmin_first min v(vout) from=60u to=100u
let step = 1000 * max(vmax_first - vbefore_first, vbefore_first - vmin_first)
echo figure step_mv $&step first_rise >> guard.txt
.endc

.end
