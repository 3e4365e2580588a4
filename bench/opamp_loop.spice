opamp_loop: integrator loop gain at three output levels

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE AND BIAS
iref 0 iref 10u
riref iref 0 1g
xbias iref vcm dump nb nc pb pc pd pd_b vdda 0 bias

* CONTROLS
* Awake, integrating and not clocked: PD and CLKC low, PD_B and RST_B high.
rpd pd 0 100
rclkc clkc 0 100
rpdb pd_b vddd 100
rrstb rst_b vddd 100

* INTEGRATOR
* Cf lies inside integ, so the loop is opened at the op-amp's differential input.
* vinject in series with the non-inverting input applies e = v(vcmi) - v(sum),
* and v(sum) returns through the amplifier, Cf and the SUM node, so T = v(sum)/e.
xinteg sum out vcmi rst_b pd pd_b nb nc pb pc vdda 0 integ
vinject vcmi vcm dc 0 ac 1

* OUTPUT LEVEL
* Cf has no DC path, so 100 Mohm across it and a current into SUM set OUT to
* VCM - level. The resistor's pole is at 40 Hz, far below the loop's crossover.
rhold out sum 100meg
ihold 0 sum {level/100meg}
.param level=0

* COMPARATOR LOAD
xcmp out vcm clkc dec pd pd_b vdda 0 strongarm
xdecload dec 0 0 vddd vddd decload sky130_fd_sc_hd__inv_1
.nodeset v(dec)=0

.control

* OUT AT VCM
alterparam level=0
reset
op
let drop0 = v(vcm)-v(out)
echo "OUT sits $&drop0 V below VCM"
ac dec 20 1 1g
let loop = v(sum)/(v(vcmi)-v(sum))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf0 when loopdb=0
meas ac phase0 find loopph when loopdb=0
let gain0 = loopdb[0]
let pm0 = 180+phase0
echo "pm_deg = $&pm0"
echo "gain_db = $&gain0"
echo "ugf_hz = $&ugf0"

* OUT AT VCM - 0.4 V
alterparam level=0.4
reset
op
let drop1 = v(vcm)-v(out)
echo "OUT sits $&drop1 V below VCM"
ac dec 20 1 1g
let loop = v(sum)/(v(vcmi)-v(sum))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf1 when loopdb=0
meas ac phase1 find loopph when loopdb=0
let gain1 = loopdb[0]
let pm1 = 180+phase1
echo "pm_deg = $&pm1"
echo "gain_db = $&gain1"
echo "ugf_hz = $&ugf1"

* OUT AT VCM - 0.85 V
alterparam level=0.85
reset
op
let drop2 = v(vcm)-v(out)
echo "OUT sits $&drop2 V below VCM"
ac dec 20 1 1g
let loop = v(sum)/(v(vcmi)-v(sum))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf2 when loopdb=0
meas ac phase2 find loopph when loopdb=0
let gain2 = loopdb[0]
let pm2 = 180+phase2
echo "pm_deg = $&pm2"
echo "gain_db = $&gain2"
echo "ugf_hz = $&ugf2"
.endc
.end
