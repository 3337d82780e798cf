rgc_tia supply current with the 10 uA reference drawn from VDD and no input current

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
IIN 0 in 0
CIN in 0 10p
COUT out 0 2p
XDUT vdd 0 in out ibias rgc_tia

* with the res_xhigh_po card ngspice can settle where R2's inner nodes sit near
* 1e15 V and the supply reads milliamperes, so the solve starts from the sizing
* model's operating point and rail_excess flags any false solution
.include views/rgc_tia.nodeset.spice

.control
op
print all > op.txt
let idd = -i(vdd) * 1e6
echo "idd = $&idd"
.endc
.end
