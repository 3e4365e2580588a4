ocb2 loop gain with IOUT held

.include spice/bias.spice

* SUPPLIES AND CONTROL LEVELS
* Awake.
vvdda VDDA 0 {vdd}
vpd PD 0 0
vpdb PD_B 0 {vddd}

* REFERENCE
iiref 0 IREF 10u
riref IREF 0 1G

* HOLD
vhsrc hsrc 0 0.35
rhold hsrc hold 1k

* BIAS AND FRONT END
* IOUT is held 0.5 V below VDDA, near the input level of mirror4.
xbias IREF VCM DUMP NB NC PB PC PD PD_B VDDA 0 bias
xocb2 IIN hold IOUT PD PD_B NB NC PB PC VDDA 0 ocb2
vout IOUT 0 {vdd-0.5}

* ELECTRODE
iel hold IIN 0
rel IIN hold 10Meg
cel IIN hold 50p
itest 0 IIN dc 0 ac 1

* VOLTAGE INJECTION
* The loop is broken at the gate of MN1 (node d), as in the chain's loop bench. A 1 F
* coupling capacitor leaves the operating point alone and forces d in the AC run.
vforce force 0 dc 0 ac 0
cforce force xocb2.d 1e-18

.control
let cases = 4
let iin_case = 0*vector(4)
let iin_case[2] = 10u
let iin_case[3] = 10u
let cel_case = 0*vector(4)
let cel_case[0] = 50p
let cel_case[2] = 50p
let cel_case[1] = 1e-18
let cel_case[3] = 1e-18

let k = 0
while k < cases
  let ival = iin_case[k]
  let cval = cel_case[k]
  alter @iel[dc] = $&ival
  alter cel = $&cval
  echo "case: iin $&ival A, electrode capacitance $&cval F"

  * follower gain from B to d, loop closed
  alter @itest[acmag] = 1
  alter @vforce[acmag] = 0
  alter cforce = 1e-18
  ac dec 20 1 1G
  let follower = v(xocb2.d)/v(xocb2.b)
  set closedplot = $curplot

  * response of B to a forced d
  alter @itest[acmag] = 0
  alter @vforce[acmag] = 1
  alter cforce = 1
  ac dec 20 1 1G
  let loop = -{$closedplot}.follower*v(xocb2.b)/v(xocb2.d)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * A failed measure keeps its old value, so both are preset to impossible values.
  let ugf = -1
  let phase_ugf = 1e9
  meas ac ugf when loop_db=0 cross=last
  if ugf > 0
    meas ac phase_ugf find loop_deg at=$&ugf
  end
  if phase_ugf < 1e8
    let pm = 180 + phase_ugf
    echo "pm_deg = $&pm"
    echo "ugf_hz = $&ugf"
  else
    echo "pm_deg = missing"
    echo "ugf_hz = missing"
  end
  let k = k + 1
end
.endc
.end
