* cinreg output move when RANGE rises and falls under 300 uA

.include spice/cinreg_core.spice
.include spice/cinreg.spice

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
* RANGE: RISE AT 20 US, FALL AT 80 US
vrange range_src 0 pwl(0 0 20u 0 20.1u {vdd} 80u {vdd} 80.1u 0)
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
iload vout 0 300u
btemp celsius 0 v = temper

* The range_switch bench at the top of the low range. Each edge is judged
* until the next. Figures go to guard.txt for meas/guard.tcl.
.control
set num_threads=1
save v(vout) v(vin) v(celsius) v(xcore.xamp.foldr) v(xcore.gate) v(xcore.xamp.sinkr)
tran 5n 130u 0 20n
let temperature = v(celsius)[0]
echo temp $&temperature > guard.txt

* GUARD POINTS: BEFORE EACH EDGE, END OF THE RUN
set points = ( low high end )
compose instants values 19.9u 79.9u 129.9u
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

meas tran vlow avg v(vout) from=15u to=20u
meas tran riselowest min v(vout) from=20u to=80u
meas tran risehighest max v(vout) from=20u to=80u
meas tran vhigh avg v(vout) from=75u to=80u
meas tran falllowest min v(vout) from=80u to=130u
meas tran fallhighest max v(vout) from=80u to=130u
let rise = max(abs(riselowest - vlow), abs(risehighest - vlow)) * 1000
let fall = max(abs(falllowest - vhigh), abs(fallhighest - vhigh)) * 1000
echo figure rise_mv $&rise low high >> guard.txt
echo figure fall_mv $&fall high end >> guard.txt
.endc

.end
