ports VIN VSS VOUT VSNS GATE EN HI IPASS LARGEGATE TOP

note "MPS carries light load; above the threshold the sensed excess drives MPL through a slow RC path"
note "MPL's drive is a cascoded replica diode: MPL carries 533 times the excess, in triode too"
note "MPL is switched off while the amplifier holds MPS under about 10 uA"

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
nmos MEXCESS EXCESS EXCESS VSS VSS 8u 0.3u 2 "takes the sense current above threshold"
nmos MEXOUT CONTROL EXCESS VSS VSS 8u 0.3u 2 "1:1, saturated down to 0.15 V at 25 uA; 0.3 um keeps DIBL and EXCESS capacitance low"

# DRIVE OF THE LARGE PASS DEVICE
pmos MCTRL CTRLDRAIN CONTROL VIN VIN 1.5u 0.13u 1 "1/533 of MPL, loop gain M/N = 53"
pmos MCCAS CONTROL SENSECAS CTRLDRAIN VIN 8u 0.13u 2 "holds the replica drain near VSNS up to 20 uA"
nmos MLEAKX LEAKX VSS VSS VSS 32u 0.3u 8 "off copy of MEXOUT, four times its leakage"
pmos MLEAKXDIODE LEAKX LEAKX VIN VIN 4u 0.5u 1 "leakage mirror"
pmos MLEAKXOUT CONTROL LEAKX VIN VIN 4u 0.5u 1 "returns the leakage to X, so MPL stays off at ff 85 C"
rhigh RSLOW CONTROL LARGEGATE 0.5u 110u "370 kOhm, handover pole, no DC"
pmos MPL VOUT LARGEGATE VIN VIN 800u 0.13u 80 "10 mA with 0.2 V across at 1.05 V"
cmim CFWD LARGEGATE VOUT 16u 16u "0.39 pF, above the RSLOW pole VOUT carries MPL's gate, whatever MPL's own overlap"
pmos MLOFF LARGEGATE HISLOW VIN VIN 2u 0.13u 1 "holds MPL off in the low range"
rhigh RHISLOW HI HISLOW 0.5u 720u "2.2 MOhm, hands MPL over gently"
cmim CHISLOW HISLOW VSS 18u 18u "0.5 pF to VSS, MPL held off at power-up"

# RELEASE
# MPS falls under about 10 uA only when VOUT is above regulation, and MPL is
# never needed then. RSLOW alone would hold MPL on for a microsecond, so both
# ends of RSLOW are lifted until MPS conducts again. The pull-ups are weak on
# purpose: a hard cut drops VOUT by up to 240 mV while the load is still there.
pmos MSTARVE STARVED GATE VIN VIN 2u 0.13u 1 "one finger of MPS against IPASS, trips near 10 uA"
nmos MSTARVEREF STARVED IPASS VSS VSS 1u 2u 1 "IPASS"
pmos MSTARVEOFF STARVED HISLOW VIN VIN 0.3u 0.13u 1 "release off in the low range"
pmos MRELEASEP RELEASE STARVED VIN VIN 1u 0.13u 1 "inverter"
nmos MRELEASEN RELEASE STARVED VSS VSS 0.3u 0.5u 1 "weak, limits crowbar current"
pmos MRELEASEBP RELEASEB RELEASE VIN VIN 0.6u 0.13u 1 "inverter"
nmos MRELEASEBN RELEASEB RELEASE VSS VSS 0.6u 0.13u 1 "inverter"
pmos MOFFX CONTROL RELEASEB VIN VIN 0.3u 1u 1 "lifts X, weak"
pmos MOFFL LARGEGATE RELEASEB VIN VIN 0.3u 1u 1 "weak, MPL fades over about 100 ns so MPS can take the rest of the load"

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
# 4 kT/q above the top of the saturated swing. The mirror's gain of 27 makes
# up for that with room: at ff 85 C and 1.32 V, 5 uA, GATE sits at 0.943 V on
# the drawn core and the bench guard passes it. At a gain of 30 it drew about
# 2.4 uA at typical, most of the low-range quiescent current, and iq_low read
# 4.04 uA; at 27 iq_low reads 3.79 uA.
pmos MLEAKTOP LEAKTOP TOP VIN VIN 10u 0.13u 5 "quarter of MPS, 2 um fingers"
nmos MLEAKTOPD LEAKTOP LEAKTOP VSS VSS 1u 1u 1 "replica diode"
nmos MLEAKTOPS VOUT LEAKTOP VSS VSS 27u 1u 27 "27 x the replica into VOUT"
