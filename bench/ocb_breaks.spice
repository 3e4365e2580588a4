* ELECTRODE
iel hold IIN 0
rel IIN hold 10Meg
cel IIN hold 50p
* Without the electrode only its 50 pF is removed. Its 10 Mohm stays as a DC path for X
* and plays no part near the loop's crossing.
itest 0 IIN dc 0 ac 1

* VOLTAGE INJECTION
* The loop is broken by forcing a follower's output through 1 F, which leaves the operating
* point alone: the gate of MN1 (d, behind MD) or the M2/M3 gates (g2, behind MB). The loop
* gain is the closed-loop follower gain times the response of the follower's input to the
* forced node. Forcing g2 also drives c through MB's gate capacitance and loads c with all
* of it, so the g2 break reads lower, and both margins are printed. The nets b, c, d and g2
* must keep their names, or their labels once ocb2 is drawn.
vforced forced 0 dc 0 ac 0
cforced forced xocb2.d 1e-18
vforceg forceg 0 dc 0 ac 0
cforceg forceg xocb2.g2 1e-18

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

  * FOLLOWER GAINS, LOOP CLOSED
  alter @itest[acmag] = 1
  alter @vforced[acmag] = 0
  alter @vforceg[acmag] = 0
  alter cforced = 1e-18
  alter cforceg = 1e-18
  ac dec 20 1 1G
  let follower_d = v(xocb2.d)/v(xocb2.b)
  let follower_g2 = v(xocb2.g2)/v(xocb2.c)
  set closedplot = $curplot
  alter @itest[acmag] = 0

  * BREAK AT D
  alter @vforced[acmag] = 1
  alter cforced = 1
  ac dec 20 1 1G
  let loop = -{$closedplot}.follower_d*v(xocb2.b)/v(xocb2.d)
  set dplot = $curplot
  alter @vforced[acmag] = 0
  alter cforced = 1e-18

  * BREAK AT G2
  alter @vforceg[acmag] = 1
  alter cforceg = 1
  ac dec 20 1 1G
  let loop_g2 = -{$closedplot}.follower_g2*v(xocb2.c)/v(xocb2.g2)
  let loop_d = {$dplot}.loop
  alter @vforceg[acmag] = 0
  alter cforceg = 1e-18

  * MARGIN AT EACH BREAK
  foreach side d g2
    echo "case: iin $&ival A, electrode capacitance $&cval F, break at $side"
    let loop_db = db(loop_$side)
    let loop_deg = 180/pi*cph(loop_$side)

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
  end
  let k = k + 1
end
.endc
