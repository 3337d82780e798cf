cap_mim_m3_1 1:1 array of about 1 pF a side, capacitance of each terminal at 1 MHz

* one top plate is driven at a time and the current is read where its
* bottom plate returns it, so what couples to the other nets is left out
.param first = 1
.param second = 0

VTOP1 top1 0 0 ac {first}
VTOP2 top2 0 0 ac {second}
VBOT1 bot1 0 0
VBOT2 bot2 0 0
XDUT top1 bot1 top2 bot2 0 mim_w11_l11_r2_c4_u4x4_d1

.include benches/common/analysis_point.sp

.control
op
print all > op.txt

reset
ac lin 1 1meg 1meg
setplot previous
echo "$curplotname" > first.op.txt
print all >> first.op.txt
setplot next
let capacitance_1 = imag(i(vbot1)) / (2 * pi * 1e6)
print capacitance_1 > capacitance.txt

alterparam first = 0
alterparam second = 1
reset
ac lin 1 1meg 1meg
setplot previous
echo "$curplotname" > second.op.txt
print all >> second.op.txt
setplot next
let capacitance_2 = imag(i(vbot2)) / (2 * pi * 1e6)
print capacitance_2 >> capacitance.txt
.endc
.end
