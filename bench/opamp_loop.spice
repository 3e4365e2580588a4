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
let levels = vector(3)
let levels[0] = 0
let levels[1] = 0.4
let levels[2] = 0.85
let k = 0
while k < 3
  let level = levels[k]
  alterparam level = $&level
  reset
  op
  let drop = v(vcm)-v(out)
  echo "OUT sits $&drop V below VCM"

  ac dec 20 1 1g
  let loop = v(sum)/(v(vcmi)-v(sum))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)

  * A failed measure keeps its old value, so both are preset to impossible values.
  let ugf = -1
  let phase = 1e9
  meas ac ugf when loopdb=0
  meas ac phase find loopph when loopdb=0
  if ugf > 0 & phase < 1e8
    let pm = 180+phase
    let gain = loopdb[0]
    echo "pm_deg = $&pm"
    echo "gain_db = $&gain"
    echo "ugf_hz = $&ugf"
  else
    echo "pm_deg = missing"
  end
  let k = k + 1
end
.endc
.end
