* cinreg booster loop gain by Tian's probe between BOOST and CASR

.include spice/cinreg.spice

* CORE WITH THE BOOSTER LOOP OPEN
* As spice/cinreg_core.spice and spice/cinreg.spice, with the amplifier's
* BOOST and CASR brought out rather than joined. The blocks are each drawn
* and extracted, but the wiring between them is not in this bench.
.subckt cinreg_open VIN VSS VOUT VSNS VREF EN RANGE BOOST CASR
xbias VIN VSS EN RANGE HI HIB IAMP IAMPH IPASS cinreg_bias
xamp VIN VSS VREF FB VSNS GATE IAMP IAMPH HI HIB BOOST CASR TOP cinreg_amp
xpass VIN VSS VOUT VSNS GATE EN HI IPASS LARGEGATE TOP cinreg_pass
xdivider VSNS FB VSS cinreg_divider
xcout VOUT VSS cinreg_cout
.ends cinreg_open

.param range=0 load=5u

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k
iload out 0 {load}
btemperature temperature 0 v = temper

* PROBE
* meas/tian.tcl reads the probe's nets as vout and vsns, so here vout is the
* booster's output and vsns the cascode gate. The regulator output is out.
xdut vin 0 out out vref en range vout vsns cinreg_open
vtian vout vsns dc 0 ac 0
itian 0 vout dc 0 ac 0

.control
set num_threads=1
set wr_vecnames

* Each point: range, load and name. The bias and the range are checked as in
* the stability bench, the outer loop must regulate, and every device of the
* amplifier's output branch must have 4 kT/q across it, or the point gives
* no figure.
compose ranges values 0 0 1 1
compose loads values 5e-6 300e-6 5e-6 10e-3
set names = ( booster_low_light booster_low_full booster_high_light booster_high_full )
let index = 0
foreach name $names
  let r = ranges[index]
  let l = loads[index]
  alterparam range = $&r
  alterparam load = $&l
  reset
  op
  let bias = v(xdut.iamp)
  let hi = v(xdut.hi)
  let vo = v(out)
  let gate = v(xdut.gate)
  let foldr = v(xdut.xamp.foldr)
  let ok = 1
  if bias < 0.05
    let ok = 0
  end
  if r > 0.5
    if hi < 0.5 * v(vin)
      let ok = 0
    end
  else
    if hi > 0.5 * v(vin)
      let ok = 0
    end
  end
  if vo < 0.768
    let ok = 0
  end
  if vo > 0.832
    let ok = 0
  end
  let sinkr = v(xdut.xamp.sinkr)
  let saturated = 4 * 8.617e-5 * (v(temperature) + 273.15)
  if v(vin) - foldr < saturated
    let ok = 0
  end
  if gate > foldr - saturated
    let ok = 0
  end
  if gate < sinkr + saturated
    let ok = 0
  end
  if sinkr < saturated
    let ok = 0
  end
  if ok = 1
    alter vtian acmag=1
    alter itian acmag=0
    ac dec 50 1 10g
    set tian_v = $curplot
    alter vtian acmag=0
    alter itian acmag=1
    ac dec 50 1 10g
    set tian_i = $curplot
    wrdata tian_{$name}.txt {$tian_v}.v(vout) {$tian_v}.v(vsns) {$tian_v}.i(vtian) {$tian_i}.v(vout) {$tian_i}.v(vsns) {$tian_i}.i(vtian)
    alter vtian acmag=0
  else
    echo "booster: $name has no valid operating point (iamp $&bias, hi $&hi, out $&vo, foldr $&foldr, gate $&gate, sinkr $&sinkr)"
    echo no operating point > tian_{$name}.txt
  end
  let index = index + 1
end
.endc

.end
