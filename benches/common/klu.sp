* the extracted netlists' thousands of wiring resistors make ngspice's
* default sparse solver several times slower than KLU, which gives the same
* figures. The noise bench keeps the default, because ngspice runs no noise
* analysis under KLU.
.option klu
