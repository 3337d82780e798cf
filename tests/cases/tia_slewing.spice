* a stand-in for rgc_tia whose OUT follows 0.4 V plus 100 times v(IN) through
* 1 mS clamped to rise_current upwards and fall_current downwards, so that it
* slews the bench's 2 pF at each current over 2 pF; the test gives both
* currents as .params
.subckt rgc_tia VDD VSS IN OUT IBIAS
RIN IN VSS 1k
BOUT VSS OUT i=max(-{fall_current}, min({rise_current}, 1m * (0.4 + 100 * v(IN) - v(OUT))))
* while the clamp holds, OUT has no other path to VSS and the solve is singular
RHOLD OUT VSS 1g
RBIAS IBIAS VSS 80k
.ends
