* cinreg quiescent current at 5 uA in each range

.include spice/cinreg_core.spice
.include spice/cinreg.spice

.param range=0

* SUPPLY RAMP, EN AND RANGE FOLLOW IT
vin vin 0 pwl(0 0 10u {vdd})
vref vref_src 0 0.6
rref vref_src vref 50k
ren en vin 10k
brange range_src 0 v = {range} * v(vin)
rrange range_src range 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
iload vout 0 5u

* The supply current is taken from a transient, since a failed op could
* leave the bias dead and report a current that is far too low.
.control
set num_threads=1
save i(vin) v(vout)

* LOW RANGE
alterparam range = 0
reset
tran 20n 100u
meas tran supply_low avg i(vin) from=90u to=100u
meas tran vout_low avg v(vout) from=90u to=100u
let low_ua = -supply_low * 1e6 - 5
echo "low_ua = $&low_ua"

* HIGH RANGE
alterparam range = 1
reset
tran 20n 100u
meas tran supply_high avg i(vin) from=90u to=100u
meas tran vout_high avg v(vout) from=90u to=100u
let high_ua = -supply_high * 1e6 - 5
echo "high_ua = $&high_ua"
.endc

.end
