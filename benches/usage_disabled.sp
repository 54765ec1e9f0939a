* cinreg supply current with EN low, supply ramped, RANGE low, 160 kOhm load

.include spice/cinreg_core.spice
.include spice/cinreg.spice

* SUPPLY RAMP, EN AND RANGE HELD LOW
vin vin 0 pwl(0 0 10u {vdd})
vref vref_src 0 0.6
rref vref_src vref 50k
ren en 0 10k
rrange range 0 10k
* cinreg as its core and output capacitor, so that the core's inner nets
* are reached as xcore.n in the schematic and in the extracted core
xcore vin 0 vout vout vref en range cinreg_core
xcout vout 0 cinreg_cout
rload vout 0 160k

* The supply current is taken from a transient, as in the iq bench.
.control
set num_threads=1
save i(vin) v(vout)
tran 20n 100u
meas tran supply avg i(vin) from=90u to=100u
meas tran vout_off avg v(vout) from=90u to=100u
let disabled_ua = -supply * 1e6
echo "disabled_ua = $&disabled_ua"
.endc

.end
