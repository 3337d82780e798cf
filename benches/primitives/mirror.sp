1:4 nfet mirror, output held at the reference's drain voltage

VDD vdd 0 {vdd}
IREF vdd ref 10u
XDUT ref out 0 0 mirror_nfet_w2_l1_u1x4_f2_d1
EOUT force 0 ref 0 1
VSENSE force out 0

.control
op
let ratio = i(vsense) / 10u
let ratio_error = 100 * (ratio / 4 - 1)
let vgs = v(ref)
echo "ratio_error = $&ratio_error"
echo "vgs = $&vgs"
.endc
.end
