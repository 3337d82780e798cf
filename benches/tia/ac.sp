rgc_tia transimpedance, bandwidth and peaking

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
IIN 0 in dc 0 ac 1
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
ac dec 100 10k 1g
setplot previous
echo "$curplotname" > ac.op.txt
print all >> ac.op.txt
setplot next

meas ac zt_10k find vdb(out) at=10k
meas ac zt_peak max vdb(out)
let threshold = zt_10k - 3
meas ac bw_hz when vdb(out)=$&threshold fall=1
let bw_3db = bw_hz / 1e6
let peaking = zt_peak - zt_10k
echo "bw_3db = $&bw_3db"
echo "peaking = $&peaking"
.endc
.end
