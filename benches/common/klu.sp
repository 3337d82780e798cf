* the extracted netlists' thousands of wiring resistors make ngspice's
* default sparse solver six times slower than KLU in a transient. Only the
* transient bench takes it, because ngspice runs no noise analysis under
* KLU, and because KLU's source stepping at ss_cold ends on a false
* operating point, or stops, in some mismatch samples that the default
* solver runs clean.
.option klu
