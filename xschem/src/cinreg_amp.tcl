ports VIN VSS VREF FB VSNS GATE IBIAS IBIASH HI HIB BOOST CASR TOP

note "NMOS-input folded cascode, current-buffer compensation through CB1 into the output-side fold node"
note "M6 is a regulated cascode: MBOOST, gated from FOLDR through the MLEVEL diode, drives CASR (BOOST and CASR are joined outside)"
note "The fold nodes sit about 6 kT/q below VIN, set by the density ratio of MBOOST and MLEVEL"
note "Sources and sinks have high-range sections of nine units on lines of their own, fed by IBIASH, so the main lines keep their density in both ranges"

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

# SINK SECTIONS
# SINKLH has a diode of its own, fed at 0.6 of the source sections' current,
# so the sections sink less than the fold branch carries and M9 takes the
# rest. A join to SINKL would draw the line's charge from the FOLDL branch
# alone, which pulled VOUT 10 to 35 mV low for as long as the fade lasted.
pmos MSINKFEED SINKLH SECTFAST VIN VIN 32.4u 5u 9 "0.6 of MBPH"
nmos MSINKDIODE SINKLH SINKLH VSS VSS 36u 20u 9 "copy of M9H"
rhigh RSINKOFF SINKLH SINKOFF 0.5u 1000u "3.1 MOhm"
nmos MOFFN SINKOFF HIB VSS VSS 1u 0.13u 1 "sinks fade out ahead of the sources"

# CASCODE BIAS
# VCASN is the cascode's Vgs on a replica of the sink diode. The replica runs
# at half the density of M9, so SINKR sits a little below SINKL and GATE can
# swing lower at full load on a slow cold corner.
pmos MCASFEED VCASN BIASP VIN VIN 2.5u 10u 1 "IBIAS/4"
pmos MCASFEEDH VCASN BIASPH VIN VIN 22.5u 10u 9 "high-range section"
nmos MCASN VCASN VCASN CASBASE VSS 3u 1u 1 "4/3 of the density of M8, lifts SINKR at ff 85 C"
nmos MCASBASE CASBASE CASBASE VSS VSS 2u 20u 1 "M9 at a lower density"
nmos MCASBASEH CASBASEH CASBASE VSS VSS 18u 20u 9 "high-range section, gate on the main line"
nmos MCASSW CASBASE SLOWHI CASBASEH VSS 1u 0.13u 1 "drain switch, joins about as MCASFEEDH rises"

# SOURCE BIAS
# BIASP carries about 3 pF of gates, so MBN2 mirrors IBIAS one to one. After
# a power-up the booster can hold CASR at VIN while FOLDR sits low, and after
# enable FOLDL sits low while BIASP starts near VIN. MFOLDKICK and MKICKL
# break those states and are off once the fold nodes are up.
nmos MBN IBIAS IBIAS VSS VSS 4u 4u 1 "IBIAS diode"
nmos MBN2 BIASP IBIAS VSS VSS 4u 4u 1 "IBIAS and more into MBP"
pmos MBP BIASP BIASP VIN VIN 6u 5u 1 "density of M3, short to keep the line light"
pmos MKICKL VSS FOLDL BIASP VIN 0.3u 0.5u 1 "off while BIASP sits below FOLDL"

# SOURCE SECTIONS
# IBIASH only flows while HI is high. Its diode line BIASPHD leads the
# sections' line BIASPH by the RC of RSECTIONS, and the sink feed is taken
# from that lead, so the sink sections keep up with the sources as they rise.
# A longer RC let the sinks overtake the sources at 27 C, and the fold nodes
# collapsed (VOUT 1.19 V). When HI falls, MOFFPD lifts BIASPHD at once and
# the sections fade through RSECTSLOW. The tail and the booster's load follow
# them. A cut within a microsecond left NBIAS behind, and the booster lifted
# both fold nodes to VIN (VOUT 1.1 V).
nmos MBNH IBIASH IBIASH VSS VSS 36u 4u 9 "high-range diode, nine of MBN"
nmos MBN2H BIASPHD IBIASH VSS VSS 36u 4u 9 "IBIASH into MBPH"
pmos MBPH BIASPHD BIASPHD VIN VIN 54u 5u 9 "high-range diode, density of MBP"
pmos MOFFPD BIASPHD HI VIN VIN 1u 0.13u 1 "diode line off at once when HI falls"
pmos MSECTSW SECTFAST HIB BIASPHD VIN 1u 0.13u 1 "fast path while HI is high"
rhigh RSECTIONS SECTFAST BIASPH 0.5u 32u "100 kOhm, 13 pF of section gates"
rhigh RSECTSLOW BIASPHD BIASPH 0.5u 500u "1.6 MOhm, fade-out over about 20 us"

# TAIL BIAS
# The tail, the level sink and the booster load are mirrored from the source
# lines, so the pair never draws more than the sources give while the
# sections fade.
pmos MBPT NBIAS BIASP VIN VIN 3.6u 10u 1 "NBIAS about IBIAS/2"
pmos MBPTH NBIAS BIASPH VIN VIN 32.4u 10u 9 "high-range section"
nmos MBNT NBIAS NBIAS VSS VSS 2u 4u 1 "tail mirror diode, MTAIL at 0.7 of it"

# TOP OF THE SWING
# TOP is a replica of the fold nodes for the leakage-tracking sink.
pmos MTOPSRC TOP BIASP VIN VIN 1.25u 10u 1 "IBIAS/8"
pmos MTOPSRCH TOP BIASPH VIN VIN 11.25u 10u 9 "high-range section"
pmos MTOP VSS CASR TOP VIN 5u 0.5u 2 "TOP 40 mV below FOLDR at 27 C"

# SLOW RANGE LINES
rhigh RSLOWHIB HIB SLOWHIB 0.5u 350u "1.1 MOhm"
cmim CSLOWHIB VIN SLOWHIB 36u 36u "2 pF to VIN, low range at power-up"
rhigh RSLOWHI HI SLOWHI 0.5u 700u "2.2 MOhm"
cmim CSLOWHI SLOWHI VSS 36u 36u "2 pF to VSS, low range at power-up"
pmos MCUTP SLOWHIB HI VIN VIN 2u 0.13u 1 "2 pF in about 10 ns"
nmos MCUTN SLOWHI HIB VSS VSS 1u 0.13u 1 "2 pF in about 10 ns"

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
