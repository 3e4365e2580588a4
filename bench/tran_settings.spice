* TRANSIENT SETTINGS OF THE CHAIN DECKS
* A chain deck carries XSPICE devices (the co-simulated logic and its bridges), which
* make ngspice force trtol from 7 to 1 for the whole circuit unless xtrtol is set.
* xtrtol is 3, which matched a reltol=1e-4 reference in every conversion and wake-up
* compared. At 7 the comparator tripped with OUT still below VCM at the ff corners.
* A deck applies both values in its .control before run: set xtrtol=$&xtrtol, and
* option klu where klu is 1.
.param xtrtol=3 klu=0
.csparam xtrtol={xtrtol}
.csparam klu={klu}
