ports VIN VSS EN RANGE HI HIB IAMP IAMPH IPASS

note "Constant-gm core, about 60 nA per branch at tt 27 C, set by VT ln8 across R1"
note "HI follows RANGE and EN through the delay of R2 into C2A and C2B and falls at once with EN"
note "IPASS rises when ramp passes VIN less VTP, ahead of HI"
note "The amplifier's high-range current goes to IAMPH while HI is high, and to IAMP through the start-up window"

# ENABLE BUFFER
pmos MENINV enb EN VIN VIN 0.3u 0.5u 1 "long L limits crowbar on slow EN edges"
nmos MENINVN enb EN VSS VSS 0.15u 0.13u 1 "minimum size"
pmos MENBUF enable enb VIN VIN 0.3u 0.5u 1 "small gate load"
nmos MENBUFN enable enb VSS VSS 0.15u 0.13u 1 "minimum size"

# CORE
nmos MDIODE nbias nbias VSS VSS 3u 2u 3 "unit diode, 20 nA per finger"
nmos MGM coredrain nbias rtop VSS 24u 2u 24 "8x MDIODE, VT ln8 across R1"
rhigh R1 rtop VSS 0.5u 365u "1.1 MOhm, sets 60 nA"
pmos MMIRROR nbias pbias VIN VIN 1.5u 2u 3 "three 20 nA units"
pmos MPDIODE pbias pbias VIN VIN 1.5u 2u 3 "three 20 nA units"
nmos MCOREON pbias enable coredrain VSS 0.3u 0.13u 1 "opens the MGM branch when off"
pmos MCOREOFFP pbias enable VIN VIN 0.3u 0.5u 1 "pbias to VIN when off"
nmos MCOREOFFN nbias enb VSS VSS 0.3u 0.13u 1 "nbias to VSS when off"

# START-UP
pmos MKICKON kickfeed enb VIN VIN 0.3u 0.5u 1 "off while EN is low"
pmos MKICK nbias kick kickfeed VIN 0.15u 4u 1 "long L, about 2 uA into nbias until kick rises"
pmos MKICKSENSE kick pbias VIN VIN 1u 2u 2 "40 nA lifts kick once the core runs"
nmos MKICKRESET kick enb VSS VSS 0.15u 0.13u 1 "re-arms the start-up while EN is low"
cmim C1 kick VSS 4u 4u "24 fF, keeps kick low through the supply ramp"

# START-UP CURRENT
# The amplifier runs at its high-range current for the first microseconds
# after EN in either range, so its lines and its output slew on 1 uA rather
# than 100 nA. The window is timed on the core current and ends later on a
# slow cold corner, where the low-range start is slowest.
pmos MSTARTSRC timer pbias VIN VIN 0.5u 2u 1 "20 nA into CSTART"
cmim CSTART timer VSS 15u 15u "0.35 pF, window about 5 us at tt"
nmos MSTARTRESET timer enb VSS VSS 0.15u 0.13u 1 "empties CSTART while EN is low"
nmos MSTARTIN starting timer VSS VSS 1u 0.13u 1 "trips near VTN at 20 nA"
pmos MSTARTLOAD starting pbias VIN VIN 0.5u 2u 1 "20 nA load"
nmos MSTARTCLEAR starting enb VSS VSS 0.15u 0.13u 1 "clears the window while EN is low"
nmos MREPSTART phigh starting repdrain VSS 0.6u 0.13u 1 "beside MREPON through the window"
nmos MREPHOLD phigh HI repdrain VSS 0.6u 0.13u 1 "beside MREPON until HI falls"

# OUTPUT MIRRORS
pmos MAMP IAMP pbias VIN VIN 2.5u 2u 5 "100 nA, always on"
pmos MAMPHIGH ampfeed phighslow VIN VIN 22.5u 2u 45 "900 nA more in the high range"
nmos MAMPSTART IAMP starting ampfeed VSS 1u 0.13u 1 "into the main lines through the start-up window"
nmos MAMPHI IAMPH HI ampfeed VSS 1u 0.13u 1 "into the amplifier's sections while HI is high"
pmos MPASS IPASS phighslow VIN VIN 12.5u 2u 25 "500 nA in the high range"

# HIGH-RANGE GATE
pmos MREPLICA phigh phigh VIN VIN 3u 2u 6 "MPDIODE at twice the current"
nmos MREPON phigh high repdrain VSS 0.6u 0.13u 1 "MCOREON at twice the current"
nmos MREPGM repdrain nbias reptop VSS 48u 2u 48 "twice MGM at the same drain voltage"
rhigh R3 reptop VSS 0.5u 182.5u "half of R1, 120 nA"
pmos MRELEASE releasefeed pbias VIN VIN 0.5u 2u 1 "20 nA lifts phigh slowly"
pmos MRELEASEON phigh high releasefeed VIN 0.3u 0.13u 1 "release on while ramp is high"
pmos MGATEOFF phigh enable VIN VIN 0.3u 0.13u 1 "phigh to VIN at once when EN falls"
rhigh RHIGHGATE phigh phighslow 0.5u 360u "1.1 MOhm, high-range currents ramp over about 1.5 us"
cmim CHIGHGATE VIN phighslow 18u 18u "0.5 pF to VIN"

# HIGH-RANGE CURRENTS UP
# HI waits for the pass threshold. On a slow cold corner the ramp trips
# high and low within a few microseconds while IPASS takes some 10 us, and
# the sense released early would meet a threshold near zero.
pmos MREADYSENSE ready phighslow VIN VIN 2.5u 2u 5 "100 nA once the high-range gate is down"
nmos MREADYLOAD ready nbias VSS VSS 2u 2u 2 "40 nA, ready at 40 % of the nominal current"

# RANGE REQUEST
pmos MREQRANGE requestb RANGE VIN VIN 0.3u 0.5u 1 "drives only R2"
pmos MREQEN requestb enable VIN VIN 0.3u 0.5u 1 "drives only R2"
nmos MREQRANGEN requestb RANGE requeststack VSS 0.3u 0.5u 1 "drives only R2"
nmos MREQENN requeststack enable VSS VSS 0.3u 0.5u 1 "drives only R2"

# DELAY
rhigh R2 requestb ramp 0.5u 720u "2.2 MOhm, RC 1.6 us"
cmim C2A VIN ramp 15.8u 15.8u "half of 0.75 pF to VIN"
cmim C2B VIN ramp 15.8u 15.8u "other half, so ramp powers up high"
pmos MRAMPOFF ramp enable VIN VIN 0.3u 0.5u 1 "ramp to VIN at once when EN falls"
pmos MRAMPHOLD ramp kick VIN VIN 0.3u 0.5u 1 "ramp held high while the core starts"

# THRESHOLD DETECTORS
nmos MLOWIN low ramp VSS VSS 1u 0.13u 1 "trips near VTN at 20 nA"
pmos MLOWOFF low ramp lowfeed VIN 0.3u 0.5u 1 "off while ramp is high"
pmos MLOWLOAD lowfeed pbias VIN VIN 0.5u 2u 1 "20 nA load"
pmos MHIGHIN high ramp VIN VIN 1u 0.5u 1 "trips near VIN less VTP at 20 nA"
nmos MHIGHOFF high ramp highfeed VSS 0.15u 0.13u 1 "off while ramp is low"
nmos MHIGHLOAD highfeed nbias VSS VSS 1u 2u 1 "20 nA load"
nmos MHIGHCLEAR high enb VSS VSS 0.15u 0.13u 1 "clears high while EN is low"

# C-ELEMENT
pmos MCUP1 celltop low VIN VIN 0.6u 0.13u 1 "clears the latch when both are low"
pmos MCUP2 delayedb high celltop VIN 0.6u 0.13u 1 "clears the latch when both are low"
nmos MCDOWN1 delayedb low cellbottom VSS 0.3u 0.13u 1 "sets the latch when both are high"
nmos MCDOWN2 cellbottom high VSS VSS 0.3u 0.13u 1 "sets the latch when both are high"
pmos MCINV delayed delayedb VIN VIN 0.3u 0.13u 1 "output inverter"
nmos MCINVN delayed delayedb VSS VSS 0.15u 0.13u 1 "output inverter"
pmos MCKEEP delayedb delayed VIN VIN 0.15u 6u 1 "weak keeper, clears early in a supply ramp"
nmos MCKEEPN delayedb delayed VSS VSS 0.15u 6u 1 "weak keeper, clears early in a supply ramp"

# OUTPUT GATING
pmos MHIBDELAY HIB delayed VIN VIN 0.3u 0.13u 1 "NAND of delayed, high, kick, enable and ready"
pmos MHIBHIGH HIB high VIN VIN 0.3u 0.13u 1 "HIB high while ramp is high"
pmos MHIBKICK HIB kick VIN VIN 0.3u 0.13u 1 "HIB high until the core runs"
pmos MHIBEN HIB enable VIN VIN 0.3u 0.13u 1 "HIB high at once when EN falls"
pmos MHIBREADY HIB ready VIN VIN 0.3u 0.13u 1 "HIB high until IPASS is up"
nmos MHIBDELAYN HIB delayed hibstack1 VSS 0.6u 0.13u 1 "five in series"
nmos MHIBHIGHN hibstack1 high hibstack2 VSS 0.6u 0.13u 1 "five in series"
nmos MHIBKICKN hibstack2 kick hibstack3 VSS 0.6u 0.13u 1 "five in series"
nmos MHIBENN hibstack3 enable hibstack4 VSS 0.6u 0.13u 1 "five in series"
nmos MHIBREADYN hibstack4 ready VSS VSS 0.6u 0.13u 1 "five in series"
pmos MHI HI HIB VIN VIN 0.6u 0.13u 1 "output drive"
nmos MHIN HI HIB VSS VSS 0.3u 0.13u 1 "output drive"
