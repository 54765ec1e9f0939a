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

* Each run: the time at which RANGE rises, the time of the step, and the
* span before the step over which the settled output is read. Every vector
* below is first made before the first run, in the constants plot, so that
* the later runs see it, as in the enable bench.
compose range_rises values 60e-6 0.5e-6
compose load_rises values 90e-6 31e-6
compose spans values 5e-6 1e-6
set points = ( early enabled )
set figures = ( range_undershoot_mv enable_undershoot_mv )
let index = 0
foreach point $points
  let rise = range_rises[index]
  let load = load_rises[index]
  let stop = load + 21e-6
  let before = load - spans[index]
  let probe_at = load - 0.1e-6
  alterparam range_rise = $&rise
  alterparam load_rise = $&load
  reset
  tran 5n $&stop 0 20n
  if index = 0
    let temperature = v(celsius)[0]
    echo temp $&temperature > guard.txt
  end

  set line = ( point $point )
  foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
    meas tran probe find v($node) at=$&probe_at
    set line = ( $line $&probe )
    unlet probe
  end
  echo $line >> guard.txt
  meas tran vbefore avg v(vout) from=$&before to=$&load
  meas tran vlowest min v(vout) from=$&load to=$&stop
  let undershoot = (vbefore - vlowest) * 1000
  let number = index + 1
  set figure = $figures[$&number]
  echo figure $figure $&undershoot $point >> guard.txt
  unlet vbefore vlowest
  let index = index + 1
end
.endc

.end
