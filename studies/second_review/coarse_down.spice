.include ../../build/dldo10m/netlist/power_stage.spice

.param vref_low=0.975 vref_high=1.025
.param comparator_delay=2n turn_off_delay=2n slope_delay=1n large_current=3m
.param edge_start=20n edge_time=10n

xdut vin vout g 0 power_stage
vin vin 0 {vin}
cload vout 0 100p
iload vout 0 pwl(0 {low_load} {edge_start} {low_load} {edge_start + edge_time} {high_load})

* G floats through 1 GOhm from its DC bias, as in the coupling bench
vgate bias 0 0
rgate bias g 1g

* copy of the power stage with VOUT held at 1.0 V, swept for the gate bias
xcopy copy_in copy_out copy_gate 0 power_stage
vcopy_in copy_in 0 {vin}
vcopy_out copy_out 0 1.0
vcopy_gate copy_gate 0 0

* VrefL comparator
aabove_low [vout] [above_low] threshold_low
alow above_low low comparator
.model threshold_low adc_bridge(in_low={vref_low} in_high={vref_low} rise_delay=1p fall_delay=1p)
.model comparator d_inverter(rise_delay={comparator_delay} fall_delay={comparator_delay})

* slope detector
ecopy copy 0 vout 0 1
rslope copy delayed 1k
cslope delayed 0 {slope_delay / 1k}
eslope slope 0 vout delayed 1
arising [slope] [rising] threshold_zero
.model threshold_zero adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* large branch sequence
* The slope detector is powered only during the event, so its decision counts once the event has started.
aone [vin] [one] threshold_zero
astart one low NULL NULL started NULL flop
aturned [started rising] turned gate
astop turned stop turn_off
astopped one stop NULL NULL stopped NULL flop
alarge [started ~stopped] large gate
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model turn_off d_buffer(rise_delay={turn_off_delay} fall_delay={turn_off_delay})

* large down branch
* The current fades within about 50 mV of VSS, as an NMOS branch would, and G reaches VSS at ss_cold.
alevel [large] [level] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
bdown g 0 i = {large_current} * v(level) * tanh(v(g) / 50m)
.csparam large_current={large_current}
.csparam vref_high={vref_high}

.control
set num_threads=1
let unset = -100

* C_C of the schematic at the nominal MIM corner
let coupling_cap = 20.24p

* load steps, slope detector RC and turn-off delays
* An RC of 10 ps and no turn-off delay stand for a stop at the valley itself.
compose low_loads values 1m 0.1m 1m 0.1m 1m 0.1m
compose high_loads values 2m 10m 2m 10m 2m 10m
compose slope_delays values 1n 1n 1n 1n 10p 10p
compose turn_off_delays values 2n 2n 0 0 0 0

let case = 0
while case < length(low_loads)
  let low_load = low_loads[case]
  let high_load = high_loads[case]
  let slope_delay = slope_delays[case]
  let turn_off_delay = turn_off_delays[case]
  alterparam low_load = $&low_load
  alterparam high_load = $&high_load
  alterparam slope_delay = $&slope_delay
  alterparam turn_off_delay = $&turn_off_delay
  reset

  * gate bias for the load before the step
  dc vcopy_gate 0 $&vin 1m
  let gate_bias = unset
  meas dc gate_bias find v(copy_gate) when i(vcopy_out)=$&low_load
  if gate_bias = unset
    echo "Error: no gate bias gives $&low_load A"
    quit 1
  end
  alter vgate = $&gate_bias
  alter vcopy_gate = $&gate_bias

  save all @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 10p 400n 0 10p
  let valley_time = unset
  let on_time = unset
  let off_time = unset
  let out_slope = deriv(v(vout))
  let m1_current = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran valley_time when out_slope=0 rise=1 from=20n
  meas tran on_time when v(level)=0.5 rise=1
  meas tran off_time when v(level)=0.5 fall=1
  if valley_time = unset | on_time = unset | off_time = unset
    echo "Error: the large branch did not run"
    quit 1
  end
  let high_time = unset
  meas tran valley find v(vout) at=$&valley_time
  meas tran lowest min v(vout) from=20n to=400n
  meas tran valley_current find m1_current at=$&valley_time
  meas tran peak max v(vout) from=$&valley_time to=400n
  if peak gt vref_high
    meas tran high_time when v(vout)=$&vref_high rise=1 from=$&valley_time
  end
  meas tran final find v(vout) at=400n
  meas tran gate_low min v(g) from=20n to=400n

  * branch charge after the valley against the charge that takes VOUT from the valley to VrefH
  let branch_pc = 1e12 * large_current * (off_time - on_time)
  let after_valley_pc = 1e12 * large_current * (off_time - valley_time)
  let margin_pc = 1e12 * coupling_cap * (vref_high - valley)
  let crosses_vref_high = peak gt vref_high
  echo
  echo "case: $&low_load A to $&high_load A, slope RC $&slope_delay s, turn-off delay $&turn_off_delay s"
  print valley valley_time lowest valley_current on_time off_time branch_pc after_valley_pc margin_pc peak high_time final gate_low crosses_vref_high
  echo
  let case = case + 1
end
.endc
