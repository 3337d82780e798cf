rgc_tia transimpedance, bandwidth and peaking
* written by python3 tests/sample_case.py from benches/tia/ac.sp, mismatch sample 102 at ss_cold
.include "models.spice"
.param MC_MM_SWITCH=1
.options seed=102
.temp -40
.param vdd=1.62
.include "rgc_tia.spice"

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
IIN 0 in dc 0 ac 1
CIN in 0 10p
COUT out 0 2p
XDUT vdd 0 in out ibias rgc_tia

* the operating point is reached by ramping every source up from zero, not by
* Newton from a guess. From a guess far from the corner's solution, Newton can
* carry a res_xhigh_po segment past the voltage at which the card's body
* resistance turns negative, and the iteration then runs away.
.option noopiter gminsteps=0
* ngspice solves the operating point again for every ac or noise analysis,
* from whatever state the last analysis left. keepopinfo keeps that solution
* as a plot of its own, so that the bench can print it beside its guarded op
* and python3 -m mazlay.operating can hold the two equal.
.option keepopinfo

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
