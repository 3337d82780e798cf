* a stand-in for fd_ota with two common-mode loops of known transfer
* functions. With the inputs' common mode held, the loop through CMI is
* 1000 with poles at 20 kHz and 20 MHz. Through the unity feedback, the
* inputs' common mode closes a positive inner loop of 50 with a pole at
* 200 kHz. The differential path is the two-pole stand-in's.
.subckt fd_ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMO CMI
GFIRST VSS FIRST INP INN 1m
RFIRST FIRST VSS 10k
CFIRST FIRST VSS 159.155p
GSECOND VSS SECOND FIRST VSS 10m
RSECOND SECOND VSS 10k
CSECOND SECOND VSS 159.155f

* the error amplifier's path from CMI to the outputs' common mode
GHELD VSS HELD CMI VCM 1m
RHELD HELD VSS 1k
CHELD HELD VSS 7.95775n
GLATE VSS LATE HELD VSS 1m
RLATE LATE VSS 1k
CLATE LATE VSS 7.95775p

* the inner path from the inputs' common mode
GINNERP VSS INNER INP VCM 25m
GINNERN VSS INNER INN VCM 25m
RINNER INNER VSS 1k
CINNER INNER VSS 795.775p

* both paths add into the outputs' common mode
GCOMMONLATE VSS COMMON LATE VSS 1m
GCOMMONINNER VSS COMMON INNER VSS 1m
RCOMMON COMMON VSS 1k
EMIDDLEP MIDDLEP VCM COMMON VSS 1
EMIDDLEN MIDDLEN VCM COMMON VSS 1
EOUTP DRIVEP MIDDLEP SECOND VSS 0.5
EOUTN DRIVEN MIDDLEN SECOND VSS -0.5

* the error amplifier drives CMO down by 1000 times the outputs' common mode
GSENSEP VSS SENSE OUTP VCM 0.5m
GSENSEN VSS SENSE OUTN VCM 0.5m
RSENSE SENSE VSS 1k
ECMO DRIVECMO VCM SENSE VSS -1000

* each driven node has 10 ohm and each input takes a little current, so
* that a current injection divides between the two sides of a break
ROUTP DRIVEP OUTP 10
ROUTN DRIVEN OUTN 10
RCMO DRIVECMO CMO 10
RCMI CMI VCM 1meg
RINP INP VCM 1meg
RINN INN VCM 1meg
RBIAS IBIAS VSS 30k
RSUPPLY VDD VSS 10k
.ends
