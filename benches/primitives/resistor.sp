R1's res_xhigh_po string, resistance between its ends at a 1 uA test current

* mazlay's string_resistance(1.41, 0.68, 10) gave the prediction
.param predicted = 10530.420
.csparam predicted = {predicted}

ITEST 0 t0 1u
XDUT t0 0 0 rstring_w1p41_l0p68_s10

* the res_xhigh_po card lets ngspice settle where inner nodes sit near 1e15 V,
* so the solve starts from the predicted drop, and rail_excess flags a false one
.nodeset v(t0)={predicted * 1e-6}

.control
op
print all > op.txt
let resistance = v(t0) / 1u
let error = 100 * (resistance / predicted - 1)
echo "resistance = $&resistance"
echo "error = $&error"
.endc
.end
