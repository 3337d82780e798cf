fd_ota open-loop differential gain, the feedback broken by inductors

VDD vdd 0 {vdd}
VCM vcm 0 0.9
IBIAS vdd ibias 20u
COUTP outp 0 5p
COUTN outn 0 5p
XDUT vdd 0 inp inn outp outn vcm ibias cm cm fd_ota

* the inductors close the unity feedback for the operating point and open it
* for ac, and the capacitors bring the drive to the inputs, whose gates the
* outputs then no longer carry
LFEEDP outp inn 1g
LFEEDN outn inp 1g
VDRIVEP drivep 0 dc 0 ac 0.5
VDRIVEN driven 0 dc 0 ac 0.5 180
CDRIVEP drivep inp 1
CDRIVEN driven inn 1

.control
op
ac dec 40 10 10g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata open.txt gain
.endc
.end
