1:4 nfet mirror at 10 uA, output at the reference's drain voltage and at 0.9 V

.param equal = 1
.param vout = 0
.param iac = 1
.param vac = 0

VDD vdd 0 {vdd}
IREF vdd ref 10u ac {iac}
XDUT ref out 0 0 mirror_nfet_w2_l1_u1x4_f2_d1
EOUT force set ref 0 {equal}
VSET set 0 {vout} ac {vac}
VSENSE force out 0

* ngspice can settle on a false operating point, so the solve starts near the
* reference diode's VGS at 10 uA
.nodeset v(ref)=0.75
.include benches/common/analysis_point.sp

.control
op
print all > op.txt
let ratio_equal = 100 * (i(vsense) / 40u - 1)
let vgs = v(ref)
echo "ratio_equal = $&ratio_equal"
echo "vgs = $&vgs"

reset
* under a 1 A test current the reference diode shows 1/(gm + gds), about 1/gm
ac lin 1 1 1
setplot previous
echo "$curplotname" > gm.op.txt
print all >> gm.op.txt
setplot next
let gm_id = 1 / (real(v(ref)) * 10u)
echo "gm_id = $&gm_id"

alterparam equal = 0
alterparam vout = 0.9
alterparam iac = 0
alterparam vac = 1
reset
op
print all > op_0v9.txt
let ratio_error = 100 * (i(vsense) / 40u - 1)
echo "ratio_error = $&ratio_error"

reset
ac lin 1 1 1
setplot previous
echo "$curplotname" > rout.op.txt
print all >> rout.op.txt
setplot next
let rout = 1e-6 / real(i(vsense))
echo "rout = $&rout"
.endc
.end
