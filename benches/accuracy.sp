* cinreg output over load and range at operating points

.include spice/cinreg_core.spice
.include spice/cinreg.spice

vin vin 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
vlevel level 0 0
brange range_src 0 v = v(level) * v(vin)
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
iload vout 0 5u
* A regulator that is off, with VOUT pulled below ground by the ideal load,
* is also a DC solution. The nodeset steers the operating point away from it.
.nodeset v(vout)=0.8

.control
set num_threads=1

* POINTS
compose ranges values 0 0 0 1 1 1 1
compose loads values 5e-6 100e-6 300e-6 5e-6 100e-6 1e-3 10e-3

* A failed op falls back to a transient one that can leave the bias core
* dead. Each point therefore checks the amplifier's bias diode and the
* range gate, and the figures are printed only when every point passed.
let vout_lowest = 10
let vout_highest = -10
let valid = 0
let index = 0
while index < length(ranges)
  let r = ranges[index]
  let l = loads[index]
  alter vlevel dc = $&r
  alter iload dc = $&l
  op
  let bias = v(xcore.iamp)
  let hi = v(xcore.hi)
  let running = 1
  if bias < 0.05
    let running = 0
  end
  if r > 0.5
    if hi < 0.5 * v(vin)
      let running = 0
    end
  else
    if hi > 0.5 * v(vin)
      let running = 0
    end
  end
  if running = 1
    let valid = valid + 1
    let vo = v(vout)
    if vo < vout_lowest
      let vout_lowest = vo
    end
    if vo > vout_highest
      let vout_highest = vo
    end
    echo "accuracy: range $&r load $&l vout $&vo"
  else
    echo "accuracy: bias off at range $&r load $&l (iamp $&bias, hi $&hi)"
  end
  let index = index + 1
end

if valid = length(ranges)
  echo "vout_min = $&vout_lowest"
  echo "vout_max = $&vout_highest"
end
.endc

.end
