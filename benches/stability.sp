* cinreg loop gain by Tian's probe between VOUT and VSNS

.include spice/cinreg_core.spice
.include spice/cinreg.spice

.param range=0 load=5u

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
vrange range_src 0 {range*vdd}
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vsns vref en range cinreg_core
xcout vout 0 cinreg_cout
iload vout 0 {load}
* A regulator that is off, with VOUT pulled below ground by the ideal load,
* is also a DC solution. The nodeset steers the operating point away from it.
.nodeset v(vout)=0.8 v(vsns)=0.8

* PROBE
vtian vout vsns dc 0 ac 0
itian 0 vout dc 0 ac 0
btemp celsius 0 v = temper

.control
set num_threads=1
set wr_vecnames

* Each point: range, load and name. Every operating point is checked for a
* running bias and the right range before its loop is measured, because a
* failed op falls back to a transient one that can leave the bias dead.
* Its node voltages go to guard.txt, and meas/guard.tcl passes its margins
* on only when the loop has gain there.
compose ranges values 0 0 1 1 1 1 1
compose loads values 5e-6 300e-6 5e-6 10e-3 150e-6 200e-6 1e-3
set names = ( low_light low_full high_light high_full high_150u high_200u high_1m )
let index = 0
foreach name $names
  let r = ranges[index]
  let l = loads[index]
  alterparam range = $&r
  alterparam load = $&l
  reset
  op
  if index = 0
    let temperature = v(celsius)
    echo temp $&temperature > guard.txt
  end
  let bias = v(xcore.iamp)
  let hi = v(xcore.hi)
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
  echo needs pm_{$name}_deg $name >> guard.txt
  echo needs fu_{$name}_hz $name >> guard.txt
  if ok = 1
    set line = ( point $name )
    foreach node vin vout xcore.xamp.foldr xcore.gate xcore.xamp.sinkr
      let probe = v($node)
      set line = ( $line $&probe )
    end
    echo $line >> guard.txt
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
    echo "stability: $name has no running bias (iamp $&bias, hi $&hi)"
  end
  let index = index + 1
end
.endc

.end
