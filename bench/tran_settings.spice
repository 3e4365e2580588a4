* TRANSIENT SETTINGS OF THE CHAIN DECKS
* A chain deck carries XSPICE devices (the co-simulated logic and its bridges), which
* make ngspice force trtol from 7 to 1 for the whole circuit unless xtrtol is set.
* xtrtol stays at 1. At 7 the rundown ramp wanders and the comparator can trip with OUT
* well below VCM: against a reltol=1e-4 reference, conversions at ff_hot_lv read 4 to 5
* codes low, and the wake-up at ff_hot and 2.5 uA read 29 against 65 (Transient settings
* of the chain decks). KLU stays off until it has been compared at every corner. A deck
* applies both in its .control before run: set xtrtol=$&xtrtol, and option klu where
* klu is 1.
.param xtrtol=1 klu=0
.csparam xtrtol={xtrtol}
.csparam klu={klu}
