* ngspice gives the body of res_xhigh_po no thermal noise, because its value
* is a voltage-dependent expression, while the two heads keep theirs. One pair
* across each string restores the body's part. Its resistor carries that noise
* referred to the string's ends, and the source takes the resistor's
* conductance back out, so the circuit's DC and AC stay as they were.
* resistance is the string's value, measured in the same run at the same
* corner, and fraction the body's part of it, from mazlay's body_fraction.

.subckt noise_pair plus minus resistance=10k fraction=1
RTHERMAL plus minus {resistance/fraction}
GCANCEL plus minus plus minus {-fraction/resistance}
.ends noise_pair
