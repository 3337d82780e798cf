* a stand-in for rgc_tia whose OUT has two stable solutions near 0.4 V and
* 1.4 V, so that a nodeset on OUT decides which one ngspice finds; IN is held
* at 0.6 V and its current flows into OUT through 1 kOhm
.subckt rgc_tia VDD VSS IN OUT IBIAS
VIN IN HELD 0
VHOLD HELD VSS 0.6
FOUT VSS OUT VIN 1
ROUT OUT VSS 1k
BLATCH VSS OUT I = (0.9 + 0.5 * tanh(10 * (v(OUT) - 0.9))) / 1k
RBIAS IBIAS VSS 100k
.ends rgc_tia
