* TRANSIENT SETTINGS OF THE CHAIN DECKS
* A chain deck carries XSPICE devices (the co-simulated logic and its bridges), which
* make ngspice force trtol from 7 to 1 for the whole circuit unless xtrtol is set.
* xtrtol stays at 1. At 7 the wake-up bench at ff_hot and 2.5 uA read code 29 in
* both frames against 65 from a reltol=1e-4 reference, because the comparator tripped
* with OUT still 124 mV below VCM (Transient settings of the chain decks). KLU stays
* off, as it was compared only with xtrtol at 7. A deck applies both in its .control
* before run: set xtrtol=$&xtrtol, and option klu where klu is 1.
.param xtrtol=1 klu=0
.csparam xtrtol={xtrtol}
.csparam klu={klu}
