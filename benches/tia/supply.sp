rgc_tia supply current with the 10 uA reference drawn from VDD and no input current

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
IIN 0 in 0
CIN in 0 10p
COUT out 0 2p
XDUT vdd 0 in out ibias rgc_tia

.include benches/common/source_stepping.sp

.control
op
print all > op.txt
let idd = -i(vdd) * 1e6
echo "idd = $&idd"
.endc
.end
