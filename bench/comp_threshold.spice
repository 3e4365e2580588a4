comp_threshold: comparator threshold in the integrator, OUT on a slow ramp

* SUPPLIES
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* REFERENCE
iref 0 IREF 10u
riref IREF 0 1G

* CONTROL LEVELS
* Awake, rundown steered to DUMP.
vlow low 0 0
vhigh high 0 {vddd}
xinvpd high 0 0 VDDD VDDD PD sky130_fd_sc_hd__inv_1
xinvpdb low 0 0 VDDD VDDD PD_B sky130_fd_sc_hd__inv_1
xinvrds high 0 0 VDDD VDDD RDS sky130_fd_sc_hd__inv_2
xinvrdsb low 0 0 VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2

* RESET
vrst rstsrc 0 pwl(0 {vddd} 1.0003u {vddd} 1.0013u 0)
rrst rstsrc cfl 50
xrstinv cfl 0 0 VDDD VDDD RST_B sky130_fd_sc_hd__inv_2

* COMPARATOR CLOCK
* Gated as in the chain, CLKC = !CLK & cmp_en, enabled from the rising edge at 2.4 us.
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clksrc clkpin 50
xclkbuf clkpin 0 0 VDDD VDDD clki sky130_fd_sc_hd__buf_2
venable ensrc 0 pwl(0 0 2.4003u 0 2.4013u {vddd})
renable ensrc cmpenl 50
xcmpinv cmpenl 0 0 VDDD VDDD cmpenb sky130_fd_sc_hd__inv_1
xclkgate clki cmpenb 0 0 VDDD VDDD CLKC sky130_fd_sc_hd__nor2_2

* RAMP
* 0.6 uA into SUM for 1 us takes OUT about 15 mV below its reset level. After a pause,
* 60 nA out of SUM raises it by a tenth of that rate, 0.15 mV a cycle, through VCM.
iramp SUM 0 pwl(0 0 1.1u 0 1.101u -0.6u 2.1u -0.6u 2.101u 0 2.3u 0 2.301u 60n)

* INTEGRATOR AND ITS LOADS
xbias IREF VCM DUMP NB NC PB PC BHOLD PD PD_B VDDA 0 bias
xrundown SUM DUMP RDS RDS_B NB NC VDDA 0 rundown
xinteg SUM OUT VCM RST_B PD PD_B NB NC PB PC VDDA 0 integ
xcmp OUT VCM CLKC DEC PD PD_B VDDA 0 strongarm
xdecbuf DEC 0 0 VDDD VDDD deci sky130_fd_sc_hd__buf_1
.nodeset v(DEC)=0

* WIRE LOADS
cwsum SUM 0 30f
cwout OUT 0 50f
cwvcm VCM 0 100f
cwdump DUMP 0 50f

.save v(OUT) v(SUM) v(VCM) v(DEC) v(CLKC)
* The step is held to 0.2 ns because a 2 ns step moved the trip by 0.6 mV. 0.2, 0.1
* and 0.05 ns agree to the ramp's resolution.
.tran 0.2n 22.4u
.csparam vhalf={vddd/2}

.control
run

* DECISION
* The first rising DEC after the ramp starts is the trip. Its evaluation edge is the
* last CLKC rise before it. A failed measure keeps its old value, so both are preset.
let tflip = -1
let tedge = -1
meas tran tflip when v(DEC)=$&vhalf rise=1 td=2.7u
if tflip > 0
  meas tran tedge when v(CLKC)=$&vhalf rise=last from=2.4u to=$&tflip
end
if tedge < 0
  echo "vth_mv = missing"
  quit
end

* THRESHOLD
* The ramp that OUT would follow without the comparator is taken from the quiet levels
* before and after the push, and the trip level is read on it half a period before the
* edge, against VCM before the comparator runs.
meas tran outreset find v(OUT) at=1.09u
meas tran outpushed find v(OUT) at=2.29u
meas tran vcmquiet find v(VCM) at=2.29u
let slope = 0.1*(outreset - outpushed)/1u
let trip = outpushed + slope*(tedge - 50n - 2.3u)
let vth_mv = (trip - vcmquiet)*1e3
echo "vth_mv = $&vth_mv"

* OUT and VCM 1 ns before the edge, against the ramp and the quiet VCM.
let late = tedge - 1n
meas tran outlate find v(OUT) at=$&late
meas tran vcmlate find v(VCM) at=$&late
let residue_out_mv = (outlate - outpushed - slope*(late - 2.3u))*1e3
let residue_vcm_mv = (vcmlate - vcmquiet)*1e3
echo "residue_out_mv = $&residue_out_mv"
echo "residue_vcm_mv = $&residue_vcm_mv"

* A threshold above VCM needs more counts to reach, so the code reads high.
let vth_codes = vth_mv/3.125
echo "vth_codes = $&vth_codes"

* KICK
* Largest excursion within 50 ns of the evaluation edge before the trip, signed,
* against the level 1 ns before that edge.
let start = tedge - 101n
let stop = tedge - 50n
meas tran out0 find v(OUT) at=$&start
meas tran outmax max v(OUT) from=$&start to=$&stop
meas tran outmin min v(OUT) from=$&start to=$&stop
meas tran sum0 find v(SUM) at=$&start
meas tran summax max v(SUM) from=$&start to=$&stop
meas tran summin min v(SUM) from=$&start to=$&stop
meas tran vcm0 find v(VCM) at=$&start
meas tran vcmmax max v(VCM) from=$&start to=$&stop
meas tran vcmmin min v(VCM) from=$&start to=$&stop
let up = outmax - out0
let down = out0 - outmin
let kick_out_mv = up*1e3
if down > up
  let kick_out_mv = -down*1e3
end
let up = summax - sum0
let down = sum0 - summin
let kick_sum_mv = up*1e3
if down > up
  let kick_sum_mv = -down*1e3
end
let up = vcmmax - vcm0
let down = vcm0 - vcmmin
let kick_vcm_mv = up*1e3
if down > up
  let kick_vcm_mv = -down*1e3
end
echo "kick_out_mv = $&kick_out_mv"
echo "kick_sum_mv = $&kick_sum_mv"
echo "kick_vcm_mv = $&kick_vcm_mv"
.endc
.end
