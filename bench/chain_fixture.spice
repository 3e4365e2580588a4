* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ELECTRODE AND HOLD
vhold hold 0 0.35
rhold hold vholdpin 1k
iel hold iin {iin}
rel iin hold 10meg
cel iin hold 50p

* REFERENCE
iref 0 irefpin 10u
rref irefpin 0 1g

* CLOCK AND RESET
rclk clksrc clkpin 50
vrst rstsrc 0 pwl(0 0 230n 0 231n {vddd})
rrst rstsrc rstpin 50
rpd pdsrc pdpin 50

xcore iin vholdpin irefpin clkpin rstpin pdpin d7 d6 d5 d4 d3 d2 d1 d0 ovr drdy vdda 0 vddd 0 coqslope_core

* OUTPUT LOADS
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
covr ovr 0 5f
cdrdy drdy 0 5f
