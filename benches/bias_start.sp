* cinreg bias start-up

.param tramp=1u

vin vin 0 pwl(0 0 {tramp} {vdd})
ren en vin 10k
rrange range 0 10k
xbias vin 0 en range hi hib iamp iamph ipass cinreg_bias

* AMPLIFIER AND PASS DIODES
viamp iamp iampload 0
xamp iampload iampload 0 0 sg13_lv_nmos w=4u l=4u ng=1
xamph iamph iamph 0 0 sg13_lv_nmos w=36u l=4u ng=9
vipass ipass ipassload 0
xpass ipassload ipassload 0 0 sg13_lv_nmos w=1u l=2u ng=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vin) i(viamp)

* FAST AND SLOW SUPPLY RAMPS
foreach ramp 1e-6 1e-3
  alterparam tramp=$ramp
  reset
  let stop = $ramp + 60e-6
  let step = stop / 6000
  tran $&step $&stop

  let supply = v(vin)
  let current = i(viamp)
  let last = length(current) - 1
  let vmark = 0.9 * supply[last]
  let ifinal = current[last]
  let imark = 0.5 * ifinal

* A failed measure keeps its old value. Both are preset to -1 and the
* figure is printed only when both were found.
  let tvin = -1
  let tiamp = -1
  if ifinal > 10e-9
    meas tran tvin when v(vin)=$&vmark rise=1 > /dev/null
    meas tran tiamp when i(viamp)=$&imark rise=1 > /dev/null
  end
  if tvin > 0 and tiamp > 0
    let start_us = (tiamp - tvin) * 1e6
    if start_us < 0
      let start_us = 0
    end
    echo "start_us = $&start_us"
  end
end
.endc

.end
