* the extracted netlists' thousands of wiring resistors make ngspice's
* default sparse solver several times slower than KLU, which gives the same
* figures. The noise bench keeps the default, because ngspice's noise
* analysis finds no noise vectors under KLU.
.option klu
