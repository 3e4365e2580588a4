coqslope power-down supply current
.include spice/coqslope_core.spice

.param iin=0
.include bench/chain_fixture.spice

* CLOCK AND POWER-DOWN
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
vpd pdsrc 0 {vddd}

* BLOCK BY BLOCK
* A second chain, each block on its own supply, held as the logic holds it in power-down.
vpdb pdb 0 {vdd}
vpdbb pdbb 0 0
vsel sel 0 0
vselb selb 0 {vdd}
vrstb rstb 0 0
vclkc clkc 0 0
vsbias sbias 0 {vdd}
vsfe sfe 0 {vdd}
vsmirror smirror 0 {vdd}
vsrundown srundown 0 {vdd}
vsinteg sinteg 0 {vdd}
vscomp scomp 0 {vdd}
iref2 0 iref2 10u
rref2 iref2 0 1g
rhold2 hold vhold2 1k
rel2 iin2 hold 10meg
cel2 iin2 hold 50p
xbias2 iref2 vcm2 dump2 nb2 nc2 pb2 pc2 bhold2 pdb pdbb sbias 0 bias
xfe2 iin2 vhold2 feout2 pdb pdbb nb2 nc2 pb2 pc2 bhold2 sfe 0 ocb2
xmirror2 feout2 sum2 dump2 sel selb pdb pdbb nb2 nc2 pb2 pc2 smirror 0 mirror4
xrundown2 sum2 dump2 sel selb nb2 nc2 srundown 0 rundown
xinteg2 sum2 out2 vcm2 rstb pdb pdbb nb2 nc2 pb2 pc2 sinteg 0 integ
xcomp2 out2 vcm2 clkc dec2 pdb pdbb scomp 0 strongarm

.save i(vdda) i(vsbias) i(vsfe) i(vsmirror) i(vsrundown) i(vsinteg) i(vscomp)
.tran 10n 6u

.control
run
meas tran itotal avg i(vdda) from=5u to=6u
meas tran ibias avg i(vsbias) from=5u to=6u
meas tran ife avg i(vsfe) from=5u to=6u
meas tran imirror avg i(vsmirror) from=5u to=6u
meas tran irundown avg i(vsrundown) from=5u to=6u
meas tran iinteg avg i(vsinteg) from=5u to=6u
meas tran icomp avg i(vscomp) from=5u to=6u
let ivdda_na = -itotal*1e9
let bias_na = -ibias*1e9
let ocb2_na = -ife*1e9
let mirror4_na = -imirror*1e9
let rundown_na = -irundown*1e9
let integ_na = -iinteg*1e9
let strongarm_na = -icomp*1e9
print ivdda_na bias_na ocb2_na mirror4_na rundown_na integ_na strongarm_na
.endc
.end
