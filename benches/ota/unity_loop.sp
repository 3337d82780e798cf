VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 20u
COUTP outp 0 5p
COUTN outn 0 5p

* OUTP feeds INN and OUTN feeds INP, each wire broken by a voltage probe
* with a current probe on its input side
VPROBEP inn outp dc 0 ac 0
VPROBEN inp outn dc 0 ac 0
IPROBEP 0 inn dc 0 ac 0
IPROBEN 0 inp dc 0 ac 0

.include benches/common/analysis_point.sp
* gmin stepping failed on the strings or stopped on a false point in 3 of
* 140 mismatch samples, which source stepping solves
.include benches/common/source_stepping.sp

.control
op
print all > op.txt

* a false operating point can hold every node inside the rails, while the
* common-mode loop would put both outputs at VCM
let distance_p = 1000 * abs(v(outp) - v(vcm))
let distance_n = 1000 * abs(v(outn) - v(vcm))
let out_distance = distance_p
if distance_n > distance_p
  let out_distance = distance_n
end
echo "out_distance = $&out_distance"

* the outputs' difference under unity feedback is the offset of a source in
* series with INP, times A / (1 + A)
let vos = 1000 * (v(outp) - v(outn))
echo "vos = $&vos"
set wr_singlescale
set wr_vecnames

* voltage injection in antiphase; reset reloads the deck, so the probes
* are set after it
reset
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 10 10g
setplot previous
echo "$curplotname" > voltage.op.txt
print all >> voltage.op.txt
setplot next
let vo = v(outp) - v(outn)
let vi = v(inn) - v(inp)
wrdata voltage.txt vo vi

* current injection in antiphase
reset
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 10 10g
setplot previous
echo "$curplotname" > current.op.txt
print all >> current.op.txt
setplot next
let iy = i(vproben) - i(vprobep)
let ix = iy + 2
wrdata current.txt iy ix
.endc
