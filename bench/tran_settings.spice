* TRANSIENT SETTINGS OF THE CHAIN DECKS
* A chain deck carries XSPICE devices (the co-simulated logic and its bridges), which
* make ngspice force trtol from 7 to 1 for the whole circuit unless xtrtol is set.
* The values below were chosen against a tight-tolerance reference on codes and
* unrounded rundown counts (doc/settings.md). A deck applies them in its .control
* before run: set xtrtol=$&xtrtol, and option klu where klu is 1.
.param xtrtol=7 klu=0
.csparam xtrtol={xtrtol}
.csparam klu={klu}
