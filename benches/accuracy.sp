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

* LOAD
* At each whole value of vstep the load takes the next of the values below,
* so that one sweep of vstep covers every load of a range.
vstep step 0 0
bload vout 0 i = pwl(v(step), 0, 0, 1, 5e-6, 2, 100e-6, 3, 300e-6, 4, 1e-3, 5, 10e-3)
* A regulator that is off, with VOUT pulled below ground by the ideal load,
* is also a DC solution. The nodeset steers the operating point away from it.
.nodeset v(vout)=0.8

.control
set num_threads=1

* POINTS
compose ranges values 0 0 0 1 1 1 1
compose steps values 1 2 3 1 2 4 5
compose loads values 5e-6 100e-6 300e-6 5e-6 100e-6 1e-3 10e-3
compose sweep_ranges values 0 1
compose sweep_ends values 3 5
let per_step = 16
let sweep_step = 1 / per_step

* Each range is swept up from no load, so that every point starts from the
* one before it. A separate op at each load sometimes fell back on ngspice's
* transient operating point, which steps the voltage sources, drives current
* sources with a raised cosine that keeps swinging after its ramp, and
* returns the state at its end time. At 300 uA in the low range VOUT was
* then still recovering, by up to 1.2 V.
* A failed op can also leave the bias core dead, so each point checks the
* amplifier's bias diode and the range gate, and the figures are printed
* only when every point passed.
let vout_lowest = 10
let vout_highest = -10
let valid = 0
let sweep = 0
while sweep < length(sweep_ranges)
  let r = sweep_ranges[sweep]
  let sweep_end = sweep_ends[sweep]
  alter vlevel dc = $&r
  dc vstep 0 $&sweep_end $&sweep_step
  let index = 0
  while index < length(ranges)
    if ranges[index] = r
      let l = loads[index]
      let point = steps[index] * per_step
      let bias = v(xcore.iamp)[point]
      let hi = v(xcore.hi)[point]
      let supply = v(vin)[point]
      let vo = v(vout)[point]
      let running = 1
      if bias < 0.05
        let running = 0
      end
      if r > 0.5
        if hi < 0.5 * supply
          let running = 0
        end
      else
        if hi > 0.5 * supply
          let running = 0
        end
      end
      if running = 1
        let valid = valid + 1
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
    end
    let index = index + 1
  end
  let sweep = sweep + 1
end

if valid = length(ranges)
  echo "vout_min = $&vout_lowest"
  echo "vout_max = $&vout_highest"
end
.endc

.end
