fd_ota differential loop gain with unity feedback

XDUT vdd 0 inp inn outp outn vcm ibias cm cm fd_ota
.include benches/ota/unity_loop.sp
.end
