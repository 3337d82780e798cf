fd_ota power-up with unity feedback, from every node at 0 V

* the supply, the common-mode reference and the bias current rise together
* over 5 us. The transient solves its first point with all three at zero,
* and no node has a nodeset or an initial condition.
VDD vdd 0 pwl(0 0 5u {vdd})
VCM vcm 0 pwl(0 0 5u 0.9)
IBIAS vdd ibias pwl(0 0 5u 20u)
COUTP outp 0 5p
COUTN outn 0 5p
XDUT vdd 0 outn outp outp outn vcm ibias cm cm fd_ota

.control
* the step is held to 2 ns, because a longer one can carry a nulling string
* past the voltage at which its card's body resistance turns negative, and
* the run then climbs to kilovolts
tran 2n 12u 0 2n
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdd) v(vcm) v(outp) v(outn) v(cm) v(ibias) v(xdut.x1) v(xdut.x2) v(xdut.zp) v(xdut.zn) v(xdut.tail) v(xdut.sense)
.endc
.end
