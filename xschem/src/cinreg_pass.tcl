ports VIN VSS VOUT VSNS GATE EN HI IPASS LARGEGATE TOP

note "MPS carries light load; above the threshold the sensed excess drives MPL through a slow RC path"

# SMALL PASS DEVICE AND SENSE
pmos MPS VOUT GATE VIN VIN 40u 0.13u 20 "carries the handover lag, 2 um fingers"
pmos MSENSE SENSE GATE VIN VIN 4u 0.13u 2 "two fingers of MPS, N = 10"
pmos MSCAS EXCESS SENSECAS SENSE VIN 4u 0.13u 1 "holds the sense drain near VSNS"
pmos MSREF SENSECAS SENSECAS VSNS VIN 0.5u 0.13u 1 "VSNS less one Vgs"
nmos MSBIAS SENSECAS IPASS VSS VSS 1u 2u 1 "IPASS into MSREF"
pmos MSOFF SENSECAS HISLOW VIN VIN 1u 0.13u 1 "sense off in the low range"

# THRESHOLD AND EXCESS
nmos MIPASS IPASS IPASS VSS VSS 1u 2u 1 "IPASS diode"
nmos MTHRESH EXCESS IPASS VSS VSS 24u 2u 24 "24 x IPASS, 120 uA of MPS"
nmos MEXCESS EXCESS EXCESS VSS VSS 4u 0.5u 1 "takes the sense current above threshold"
nmos MEXOUT CONTROL EXCESS VSS VSS 4u 0.5u 1 "1:1 copy into the gate-control pair"

# GATE-CONTROL PAIR AND LARGE PASS DEVICE
pmos MCTRL CONTROL CONTROL VIN VIN 2u 0.13u 1 "1/400 of MPL, loop gain M/N = 40"
rhigh RSLOW CONTROL LARGEGATE 0.5u 110u "370 kOhm, handover pole"
pmos MPL VOUT LARGEGATE VIN VIN 800u 0.13u 80 "10 mA with 0.25 V across at 1.05 V"
pmos MLOFF LARGEGATE HISLOW VIN VIN 2u 0.13u 1 "holds MPL off in the low range"
rhigh RHISLOW HI HISLOW 0.5u 720u "2.2 MOhm, hands MPL over gently"
cmim CHISLOW HISLOW VSS 18u 18u "0.5 pF to VSS, MPL held off at power-up"

# ENABLE PULL-UP
pmos MGOFF GATE EN VIN VIN 1u 0.13u 1 "holds MPS off while disabled"

# BLEEDER
rhigh RBLEED IPASS BLEEDGATE 0.5u 300u "1 MOhm, eases the bleeder off"
cmim CBLEED BLEEDGATE VSS 30u 30u "1.35 pF"
nmos MBLEED VOUT BLEEDGATE VSS VSS 40u 2u 40 "40 x IPASS, 20 uA"

# LEAKAGE-TRACKING SINK
pmos MLEAK LEAK VIN VIN VIN 10u 0.13u 1 "off replica, 1/50 of MPL"
nmos MLEAKD LEAK LEAK VSS VSS 1u 1u 1 "replica diode"
nmos MLEAKS VOUT LEAK VSS VSS 50u 1u 50 "50 x the replica into VOUT"

# The MPS replica's gate sits on the amplifier's fold-node replica, some
# 4 kT/q above the top of the saturated swing. The mirror's gain of 30 makes
# up for that, so at ff 85 C the sink takes about what MPS passes with its
# gate 25 mV below the top. It draws about 0.7 uA at typical.
pmos MLEAKTOP LEAKTOP TOP VIN VIN 10u 0.13u 5 "quarter of MPS, 2 um fingers"
nmos MLEAKTOPD LEAKTOP LEAKTOP VSS VSS 1u 1u 1 "replica diode"
nmos MLEAKTOPS VOUT LEAKTOP VSS VSS 30u 1u 30 "30 x the replica into VOUT"
