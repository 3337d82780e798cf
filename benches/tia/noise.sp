rgc_tia input-referred noise current at 5 MHz with the resistor strings' thermal noise restored

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
IIN 0 in dc 0 ac 1
CIN in 0 10p
COUT out 0 2p
XDUT vdd 0 in out ibias rgc_tia

.include benches/common/source_stepping.sp
.include views/rgc_tia.strings.spice
.include benches/common/noise_pair.sp
.include benches/common/analysis_point.sp

* copies of R1 and R2 from VDD, each carrying its string's typical current,
* give the strings' values at this corner. A copy held between two voltages
* can settle where one segment takes a negative resistance, while one fed
* with a current has a single solution.
XR1COPY vdd r1_copy 0 rgc_tia_r1
IR1COPY r1_copy 0 {r1_current}
XR2COPY vdd r2_copy 0 rgc_tia_r2
IR2COPY r2_copy 0 {r2_current}

* the pairs start far below the strings' values, so that a pair which
* alterparam did not reach reads far too noisy
.param r1_value=100 r2_value=100
XPAIR1 vdd out noise_pair resistance={r1_value} fraction={r1_fraction}
XPAIR2 vdd xdut.g1 noise_pair resistance={r2_value} fraction={r2_fraction}

.control
op
let r1_start = (v(vdd) - v(r1_copy)) / @ir1copy[dc]
let r2_start = (v(vdd) - v(r2_copy)) / @ir2copy[dc]
alterparam r1_value = $&r1_start
alterparam r2_value = $&r2_start
reset
op
print all > op.txt

* the copies are read again in the guarded op, and the pairs keep the
* values of the first
let r1_ohm = (v(vdd) - v(r1_copy)) / @ir1copy[dc]
let r2_ohm = (v(vdd) - v(r2_copy)) / @ir2copy[dc]
let r1_pair = @r.xpair1.rthermal[resistance]
let r2_pair = @r.xpair2.rthermal[resistance]
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"
echo "r1_pair = $&r1_pair"
echo "r2_pair = $&r2_pair"

* the analysis starts from the same state as the op above
reset
noise v(out) IIN lin 1 5meg 5meg
setplot previous
echo "$curplotname" > noise.op.txt
print all >> noise.op.txt
setplot next

let in_5meg = inoise_spectrum * 1e12
echo "in_5meg = $&in_5meg"
.endc
.end
