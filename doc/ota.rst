Fully differential OTA
======================

The OTA ``fd_ota`` is not built yet. The rules below already bind its design.

Start-up
--------

In the benches' unity feedback the OTA has a second, latched state. With an
NMOS input pair, outputs at 0 V hold both inputs at 0 V and the pair carries
no current. The loads then pull the first-stage outputs to VDD, the second
stages turn off, and their current sinks keep the outputs at 0 V. A PMOS pair
latches at VDD in the same way. An operating point or a small-signal analysis
may find the good state and hide this one.

The OTA therefore has devices beside the input pair that carry the tail
current while the inputs sit at the rail and are off when the inputs are at
the 0.9 V common mode. The project's own ``power_up`` bench ramps the supply
from 0 V with the outputs fed back to the inputs, without nodesets, at every
corner, and the outputs must settle at the common mode.
