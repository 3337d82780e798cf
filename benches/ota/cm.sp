fd_ota common-mode loop at the CMO and CMI break, on three copies of the cell

* the copies share only ideal sources, so one ac run measures all three
VDD vdd 0 {vdd}
VCM vcm 0 0.9

* real wiring: OUTP feeds INN and OUTN feeds INP
IBIASR vdd ibiasr 20u
COUTPR outpr 0 5p
COUTNR outnr 0 5p
XREAL vdd 0 outnr outpr outpr outnr vcm ibiasr cmor cmir fd_ota
VPROBER cmir cmor dc 0 ac 0 pulse(0 10m 0.2u 1n 1n 1 2)
IPROBER 0 cmir dc 0 ac 0

* inputs' common mode held at VCM by differential-only feedback
IBIASH vdd ibiash 20u
COUTPH outph 0 5p
COUTNH outnh 0 5p
XHELD vdd 0 inph innh outph outnh vcm ibiash cmoh cmih fd_ota
EINPH inph vcm outnh outph 0.5
EINNH innh vcm outph outnh 0.5
VPROBEH cmih cmoh dc 0 ac 0
IPROBEH 0 cmih dc 0 ac 0

* CMI held for ac, and both feedback wires broken in phase
IBIASI vdd ibiasi 20u
COUTPI outpi 0 5p
COUTNI outni 0 5p
XINNER vdd 0 inpi inni outpi outni vcm ibiasi cmoi cmii fd_ota
LHOLD cmoi cmii 1g
CHOLD cmii 0 1
VPROBEP inni outpi dc 0 ac 0
VPROBEN inpi outni dc 0 ac 0
IPROBEP 0 inni dc 0 ac 0
IPROBEN 0 inpi dc 0 ac 0

.include benches/common/analysis_point.sp

* the operating point is ngspice's own gmin stepping from outputs and sense
* taps at VCM. Source stepping left a copy latched with its outputs at 0 V at
* ff_cold_high and fs, and gmin stepping without the guess overflowed in a
* sense string at the slow process, 125 C and 1.62 V.
.nodeset v(outpr)=0.9 v(outnr)=0.9 v(outph)=0.9 v(outnh)=0.9 v(outpi)=0.9 v(outni)=0.9
.nodeset v(xreal.sense)=0.9 v(xheld.sense)=0.9 v(xinner.sense)=0.9
.control
op
print all > op.txt

* a false operating point can hold every node inside the rails, while each
* copy's common-mode loop would put its outputs at VCM
let out_distance = 0
foreach output outpr outnr outph outnh outpi outni
  let distance = 1000 * abs(v($output) - v(vcm))
  if distance > out_distance
    let out_distance = distance
  end
end
echo "out_distance = $&out_distance"
set wr_singlescale
set wr_vecnames

* voltage injection; reset reloads the deck, so the probes are set after it
reset
alter @vprober[acmag] = 1
alter @vprobeh[acmag] = 1
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 40 10 10g
setplot previous
echo "$curplotname" > voltage.op.txt
print all >> voltage.op.txt
setplot next
let real_vo = v(cmor)
let real_vi = v(cmir)
let held_vo = v(cmoh)
let held_vi = v(cmih)
let inner_vo = v(outpi) + v(outni)
let inner_vi = v(inni) + v(inpi)
wrdata voltage.txt real_vo real_vi held_vo held_vi inner_vo inner_vi

* current injection
reset
alter @iprober[acmag] = 1
alter @iprobeh[acmag] = 1
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 10 10g
setplot previous
echo "$curplotname" > current.op.txt
print all >> current.op.txt
setplot next
let real_iy = -i(vprober)
let real_ix = real_iy + 1
let held_iy = -i(vprobeh)
let held_ix = held_iy + 1
let inner_iy = -i(vprobep) - i(vproben)
let inner_ix = inner_iy + 2
wrdata current.txt real_iy real_ix held_iy held_ix inner_iy inner_ix

* 10 mV step in the real wiring's probe source. With CMI held, the third
* copy's inner loop is positive and runs away in a transient, so the hold
* is first shrunk to a wire; the operating point stays the same.
reset
alter @lhold[inductance] = 1p
alter @chold[capacitance] = 1f
tran 1n 2.2u 0 1n
wrdata step.txt v(cmor) v(cmir) v(outpr) v(outnr) v(vdd)
.endc
.end
