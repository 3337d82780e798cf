* ngspice solves the operating point again for every ac or noise analysis,
* from whatever state the last analysis left. keepopinfo keeps that solution
* as a plot of its own, so that the bench can print it beside its guarded op
* and python3 -m mazlay.operating can hold the two equal.
.option keepopinfo
