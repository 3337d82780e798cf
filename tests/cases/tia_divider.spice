* a stand-in for rgc_tia whose OUT carries a hundredth of VDD, a supply
* rejection of 40 dB
.subckt rgc_tia VDD VSS IN OUT IBIAS
VIN IN VSS 0.6
RUPPER VDD OUT 99k
RLOWER OUT VSS 1k
RBIAS IBIAS VSS 60k
.ends
