rgc_tia supply rejection at 100 kHz with no input current

VDD vdd 0 dc {vdd} ac 1
IBIAS vdd ibias 10u
IIN 0 in 0
CIN in 0 10p
COUT out 0 2p
XDUT vdd 0 in out ibias rgc_tia

.include benches/common/source_stepping.sp
.include benches/common/analysis_point.sp

.control
op
print all > op.txt

* the analysis starts from the same state as the op above
reset
ac lin 1 100k 100k
setplot previous
echo "$curplotname" > ac.op.txt
print all >> ac.op.txt
setplot next

let psrr_100k = -vdb(out)
echo "psrr_100k = $&psrr_100k"
.endc
.end
