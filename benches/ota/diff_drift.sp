fd_ota differential loop gain with unity feedback, its strings drifting with temperature as the kit's card says

XDUT vdd 0 inp inn outp outn vcm ibias cm cm fd_ota_drift
.include benches/ota/unity_loop.sp
.end
