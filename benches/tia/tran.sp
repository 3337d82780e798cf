rgc_tia output slope and settling for a 10 uA peak-to-peak square wave of input current

VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
* each level lasts 5 us, so that every edge at every corner stays settled
* for several times as long as it took to settle. While M1 is off, IN creeps
* up and M1's gate falls, so a longer level delays the falling edge.
VSTEP step 0 pulse(0 1 0.5u 1n 1n 5u 10u)
GIN 0 in step 0 10u
CIN in 0 10p
COUT out 0 2p
XDUT vdd 0 in out ibias rgc_tia

.include benches/common/source_stepping.sp
.include benches/common/klu.sp

.control
op
print all > op.txt

* the analysis starts from the same state as the op above, and ngspice's
* log keeps its initial solution for the guard
reset
tran 1n 10.5u
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(step) v(out)
.endc
.end
