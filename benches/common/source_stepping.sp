* the operating point is reached by ramping every source up from zero, not by
* Newton from a guess. From a guess far from the corner's solution, Newton can
* carry a res_xhigh_po segment past the voltage at which the card's body
* resistance turns negative, and the iteration then runs away.
.option noopiter gminsteps=0
