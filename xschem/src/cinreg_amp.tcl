ports VIN VSS VREF FB VSNS GATE IBIAS HI HIB BOOST CASR TOP

note "NMOS-input folded cascode, current-buffer compensation through CB1 into the output-side fold node"
note "M6 is a regulated cascode: MBOOST, gated from FOLDR through the MLEVEL diode, drives CASR (BOOST and CASR are joined outside)"
note "The fold nodes sit about 6 kT/q below VIN, set by the density ratio of MBOOST and MLEVEL"
note "Sources and sinks have a high-range section of nine units that the range switches bring in, so the density is the same in both ranges"

# INPUT PAIR
nmos M1 FOLDL FB TAIL VSS 8u 2u 2 "16 um2 a side, weak inversion"
nmos M2 FOLDR VREF TAIL VSS 8u 2u 2 "matches M1"
nmos MTAIL TAIL NBIAS VSS VSS 1.4u 4u 1 "0.7 of MBNT, sets fu with Cb"

# FOLDED SOURCES
pmos M3 FOLDL BIASP VIN VIN 12.5u 10u 1 "125 um2, pair half plus a branch of about 4.5 times it"
pmos M4 FOLDR BIASP VIN VIN 12.5u 10u 1 "matches M3"
pmos M3H FOLDL BIASPH VIN VIN 112.5u 10u 9 "high-range section, same density"
pmos M4H FOLDR BIASPH VIN VIN 112.5u 10u 9 "matches M3H"

# CASCODES
# M5 shares the booster's output, so FOLDL follows FOLDR.
pmos M5 SINKL CASR FOLDL VIN 8u 0.5u 2 "weak inversion in both ranges"
pmos M6 GATE CASR FOLDR VIN 8u 0.5u 2 "matches M5"

# BOOSTER
pmos MLEVEL LEVEL LEVEL FOLDR VIN 32u 0.25u 8 "low density, shifts FOLDR down to the booster gate"
nmos MLEVELSINK LEVEL NBIAS VSS VSS 1u 32u 1 "about IBIAS/12, long for matching"
nmos MFOLDSINK FOLDL NBIAS VSS VSS 1u 32u 1 "matches MLEVELSINK, so M3 and M4 are equal"
pmos MBOOST BOOST LEVEL VIN VIN 6u 0.25u 2 "density about 200 times MLEVEL"
nmos MBOOSTLOAD BOOST NBIAS VSS VSS 10u 4u 5 "about 3 x IBIAS, fingers as MBNT"

# BOOSTER COMPENSATION
# Above the zero of RZERO and CZERO the booster's gain falls to about 2, so
# its loop crosses before the loop through Cb does. A higher gain there made
# the two ring together at 300 uA in the low range.
rhigh RZERO BOOST ZERO 0.5u 40u "110 kOhm"
rhigh RZEROH BOOST ZEROH 0.5u 34u "92 kOhm, beside RZERO in the high range"
pmos MZEROSW ZEROH SLOWHIB ZERO VIN 4u 0.13u 1 "low resistance beside RZEROH"
cmim CZERO VIN ZERO 38u 38u "2.2 pF, zero well below FOLDR's pole"
cmim CLEVEL FOLDR LEVEL 8u 8u "0.1 pF, carries FOLDR to the booster gate above the diode's pole"
nmos MFOLDKICK VIN BOOST FOLDR VSS 0.3u 0.5u 1 "off while BOOST sits below FOLDR"

# SINK MIRROR
nmos M8 GATE VCASN SINKR VSS 16u 1u 4 "cascode, weak inversion in both ranges"
nmos M9 SINKL SINKL VSS VSS 4u 20u 1 "80 um2, Vgs above vdss at ff 85 C"
nmos M10 SINKR SINKL VSS VSS 4u 20u 1 "matches M9"
nmos M9H SINKL SINKLH VSS VSS 36u 20u 9 "high-range section"
nmos M10H SINKR SINKLH VSS VSS 36u 20u 9 "matches M9H"

# CASCODE BIAS
# VCASN is the cascode's Vgs on a replica of the sink diode. The replica runs
# at half the density of M9, so SINKR sits a little below SINKL and GATE can
# swing lower at full load on a slow cold corner.
pmos MCASFEED VCASN BIASP VIN VIN 2.5u 10u 1 "IBIAS/4"
pmos MCASFEEDH VCASN BIASPH VIN VIN 22.5u 10u 9 "high-range section"
nmos MCASN VCASN VCASN CASBASE VSS 3u 1u 1 "4/3 of the density of M8, lifts SINKR at ff 85 C"
nmos MCASBASE CASBASE CASBASE VSS VSS 2u 20u 1 "M9 at a lower density"
nmos MCASBASEH CASBASE CASBASEH VSS VSS 18u 20u 9 "high-range section"

# SOURCE BIAS
# BIASP carries about 3 pF of gates, so MBN2 mirrors IBIAS one to one. After
# a power-up the booster can hold CASR at VIN while FOLDR sits low, and after
# enable FOLDL sits low while BIASP starts near VIN. MFOLDKICK and MKICKL
# break those states and are off once the fold nodes are up.
# MDIODESW must not cut MBPH at once when HI falls. MBN2 still carries the
# high-range IBIAS for about a microsecond, and MBP alone would take all of
# it. DIODEOFF follows HIB with the RC of the bias cell's high-range gate.
nmos MBN IBIAS IBIAS VSS VSS 4u 4u 1 "IBIAS diode"
nmos MBN2 BIASP IBIAS VSS VSS 4u 4u 1 "IBIAS and more into MBP"
pmos MBP BIASP BIASP VIN VIN 6u 5u 1 "density of M3, short to keep the line light"
pmos MBPH DIODEH BIASPH VIN VIN 54u 5u 9 "high-range section"
pmos MDIODESW DIODEH DIODEOFF BIASP VIN 1u 0.13u 1 "cuts MBPH while IBIAS falls"
rhigh RDIODEOFF HIB DIODEOFF 0.5u 720u "2.2 MOhm, as RHIGHGATE in the bias"
cmim CDIODEOFF DIODEOFF VSS 18u 18u "0.5 pF, as CHIGHGATE"
pmos MKICKL VSS FOLDL BIASP VIN 0.3u 0.5u 1 "off while BIASP sits below FOLDL"

# TAIL BIAS
# The tail, the level sink and the booster load are mirrored from the source
# line with its sections, so the pair never draws more than the sources give
# while a range change moves the lines.
pmos MBPT NBIAS BIASP VIN VIN 3.6u 10u 1 "NBIAS about IBIAS/2"
pmos MBPTH NBIAS BIASPH VIN VIN 32.4u 10u 9 "high-range section"
nmos MBNT NBIAS NBIAS VSS VSS 2u 4u 1 "tail mirror diode, MTAIL at 0.7 of it"

# TOP OF THE SWING
# TOP is a replica of the fold nodes for the leakage-tracking sink.
pmos MTOPSRC TOP BIASP VIN VIN 1.25u 10u 1 "IBIAS/8"
pmos MTOPSRCH TOP BIASPH VIN VIN 11.25u 10u 9 "high-range section"
pmos MTOP VSS CASR TOP VIN 5u 0.5u 2 "TOP 40 mV below FOLDR at 27 C"

# RANGE SWITCHES
# Each section's gate line hangs on RJOIN from a node that the switches take
# to the main line in the high range and to the rail in the low range. The
# sections then fade in and out together over microseconds, and the charge
# of their gates takes at most about a third of a line's diode current.
# A bare switch moves that charge at once and stops every source or sink on
# the line for microseconds. The join waits for SLOWHIB, by when the bias
# current has risen, and the cut follows HI at once. The hold-off switches
# are weak, because they and the join overlap for a few ns when HI falls.
# The sink and bias hold-offs wait for DIODEOFF. At ss -40 C HI falls over
# tens of ns, and hold-offs on HIB drained SINKL and CASBASE by up to 170 mV.
rhigh RSLOWHIB HIB SLOWHIB 0.5u 1400u "4.4 MOhm"
cmim CSLOWHIB VIN SLOWHIB 36u 36u "2 pF to VIN, low range at power-up"
rhigh RSLOWHI HI SLOWHI 0.5u 1400u "4.4 MOhm"
cmim CSLOWHI SLOWHI VSS 36u 36u "2 pF to VSS, low range at power-up"
pmos MCUTP SLOWHIB HI VIN VIN 2u 0.13u 1 "2 pF in about 10 ns"
nmos MCUTN SLOWHI HIB VSS VSS 1u 0.13u 1 "2 pF in about 10 ns"
pmos MSWP JOINP SLOWHIB BIASP VIN 1u 0.13u 1 "joins the source sections"
pmos MOFFP JOINP HI VIN VIN 0.3u 1u 1 "source sections off"
rhigh RJOINP JOINP BIASPH 0.5u 1000u "3.1 MOhm, 13 pF of section gates"
nmos MSWN JOINN SLOWHI SINKL VSS 1u 0.13u 1 "joins the sink sections"
nmos MOFFN JOINN DIODEOFF VSS VSS 0.3u 1u 1 "sink sections off"
rhigh RJOINN JOINN SINKLH 0.5u 500u "1.6 MOhm, 6 pF of section gates, fades out ahead of the sources"
nmos MSWC JOINC SLOWHI CASBASE VSS 1u 0.13u 1 "joins the bias sections"
nmos MOFFC JOINC DIODEOFF VSS VSS 0.3u 1u 1 "bias sections off"
rhigh RJOINC JOINC CASBASEH 0.5u 500u "1.6 MOhm, as RJOINN"

# COMPENSATION
cmim CB1 VSNS FOLDR 13.6u 13.6u "Cb 0.28 pF, VSNS to fold node"

# LOW-RANGE GATE CAPACITOR
# At 300 uA in the low range the loop through Cb crosses near 10 MHz, where
# the slow fold branches have no phase left. CGATE slows it in the low range
# only. The switch sits on the VIN side, so it is fully on whatever the gate
# voltage, and RGATE holds GATECAP at VIN while it is open.
cmim CGATE GATE GATECAP 20u 20u "0.6 pF"
pmos MGATESW GATECAP SLOWHI VIN VIN 4u 0.13u 1 "on in the low range"
rhigh RGATE GATECAP VIN 0.5u 1400u "4.4 MOhm"
