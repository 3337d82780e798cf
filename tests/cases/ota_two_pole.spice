* a stand-in for fd_ota whose differential gain is 1000 with poles at
* 100 kHz and 100 MHz and whose outputs are ideal sources about VCM
.subckt fd_ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMO CMI
GFIRST VSS FIRST INP INN 1m
RFIRST FIRST VSS 10k
CFIRST FIRST VSS 159.155p
GSECOND VSS SECOND FIRST VSS 10m
RSECOND SECOND VSS 10k
CSECOND SECOND VSS 159.155f
EOUTP OUTP VCM SECOND VSS 0.5
EOUTN OUTN VCM SECOND VSS -0.5
RBIAS IBIAS VSS 30k
RCONTROL CMO VSS 1meg
RSUPPLY VDD VSS 10k
.ends
