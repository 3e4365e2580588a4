opamp_loop: integrator loop gain at three output levels, integrating and in rundown

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE AND BIAS
iref 0 iref 10u
riref iref 0 1g
xbias iref vcm dump nb nc pb pc bhold pd pd_b vdda 0 bias

* CONTROLS
* Awake and not clocked: PD and CLKC low, PD_B and RST_B high.
rpd pd 0 100
rclkc clkc 0 100
rpdb pd_b vddd 100
rrstb rst_b vddd 100

* STEERING
* The kit's inverters drive the switches as in the chain. Integrating steers mirror4 to SUM
* and the rundown sink to DUMP; the rundown phase swaps both.
.param integrating=1
vsig sigsrc 0 {integrating*vddd}
vrd rdsrc 0 {(1-integrating)*vddd}
xsiginv sigsrc 0 0 vddd vddd sigs_b sky130_fd_sc_hd__inv_2
xsigbuf sigs_b 0 0 vddd vddd sigs sky130_fd_sc_hd__inv_2
xrdinv rdsrc 0 0 vddd vddd rds_b sky130_fd_sc_hd__inv_2
xrdbuf rds_b 0 0 vddd vddd rds sky130_fd_sc_hd__inv_2

* ELECTRODE AND FRONT END
vhsrc hsrc 0 0.35
rhsrc hsrc hold 1k
iel hold iin 5u
rel iin hold 10meg
cel iin hold 50p
xocb2 iin hold feout pd pd_b nb nc pb pc bhold vdda 0 ocb2
xmirror feout sumd dump sigs sigs_b pd pd_b nb nc pb pc vdda 0 mirror4
xrundown sumd dump rds rds_b nb nc vdda 0 rundown

* SUM LOAD
* vsumd only measures the blocks' current into SUM, so that ihold can take it.
vsumd sumd sum 0

* WIRE LOADS
cwfeout feout 0 50f
cwsum sum 0 30f
cwout out 0 50f
cwvcm vcm 0 100f
cwdump dump 0 50f

* INTEGRATOR
* Cf lies inside integ, so the loop is opened at the op-amp's differential input.
* vinject in series with the non-inverting input applies e = v(vcmi) - v(sum),
* and v(sum) returns through the amplifier, Cf and the SUM node, so T = v(sum)/e.
xinteg sum out vcmi rst_b pd pd_b nb nc pb pc vdda 0 integ
vinject vcmi vcm dc 0 ac 1

* OUTPUT LEVEL
* Cf has no DC path, so 100 Mohm across it and a current into SUM set OUT to
* VCM - level. The resistor's pole is at 40 Hz, far below the loop's crossover.
* ihold also takes the blocks' own current (idrain). It is measured first with rhold at
* 100 kohm, because at 100 Mohm the uncorrected current drives OUT into a rail.
rhold out sum {rlevel}
ihold 0 sum {level/rlevel - idrain}
.param level=0 idrain=0 rlevel=100meg

* COMPARATOR LOAD
xcmp out vcm clkc dec pd pd_b vdda 0 strongarm
xdecload dec 0 0 vddd vddd decload sky130_fd_sc_hd__inv_1
.nodeset v(dec)=0

.control
let levels = vector(3)
let levels[0] = 0
let levels[1] = 0.4
let levels[2] = 0.85
let pass = 0
let level_error = 1
let phase_index = 0
while phase_index < 2
  let integrating = 1 - phase_index
  alterparam integrating = $&integrating
  let k = 0
  while k < 3
    let level = levels[k]
    alterparam level = $&level
    alterparam idrain = 0
    alterparam rlevel = 100k
    reset
    op
    alterparam rlevel = 100meg
    let pass = 0
    while pass < 2
      let idrain = i(vsumd)
      alterparam idrain = $&idrain
      reset
      op
      let pass = pass + 1
    end
    let drop = v(vcm)-v(out)
    let idrain_ua = i(vsumd)*1e6
    echo "integrating $&integrating: OUT sits $&drop V below VCM, the blocks put $&idrain_ua uA into SUM"
    let level_error = abs(drop - level)

    ac dec 20 1 1g
    let loop = v(sum)/(v(vcmi)-v(sum))
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)

    * A failed measure keeps its old value, so both are preset to impossible values.
    let ugf = -1
    let phase = 1e9
    meas ac ugf when loopdb=0
    meas ac phase find loopph when loopdb=0
    if ugf > 0 & phase < 1e8 & level_error < 0.05
      * cph can start a turn apart in the two phases, so the margin is wrapped to -180..180 degrees.
      let pm = 180+phase
      let pm = pm - 360*floor((pm+180)/360)
      let gain = loopdb[0]
      echo "pm_deg = $&pm"
      echo "gain_db = $&gain"
      echo "ugf_hz = $&ugf"
    else
      echo "pm_deg = missing"
    end
    let k = k + 1
  end
  let phase_index = phase_index + 1
end
.endc
.end
