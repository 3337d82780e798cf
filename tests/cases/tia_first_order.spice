* a stand-in for rgc_tia whose transimpedance is 10 kOhm with the bench's
* 2 pF as its only pole: IN is held at 0.6 V and its current flows into OUT
.subckt rgc_tia VDD VSS IN OUT IBIAS
VIN IN HELD 0
VHOLD HELD VSS 0.6
FOUT VSS OUT VIN 1
RLOAD VDD OUT 10k
RBIAS IBIAS VSS 60k
.ends
