* a stand-in for rgc_tia with a transimpedance of 10 kOhm and two poles at
* 5 MHz with a quality factor of 1, driven into OUT from an ideal source
.subckt rgc_tia VDD VSS IN OUT IBIAS
VIN IN HELD 0
VHOLD HELD VSS 0.6
HGAIN FIRST VSS VIN 10k
RDAMP FIRST SECOND 31.831k
LSERIES SECOND THIRD 1.01321m
CSHUNT THIRD VSS 1p
EOUT OUT VSS VDD THIRD 1
RBIAS IBIAS VSS 60k
.ends
