.param vref_low=0.975 vref_high=1.025 comparator_delay=2n
.param large_current=3m small_current=50u alpha=1 rail_margin=30m headroom=50m
.param valley_law=1 replica_law=0
.param edge_start=20n edge_time=10n stop_time=1u

* M1 and C_C as the power stage netlist draws them, with M1's channel current sensed for the replica law
xm1 drain g vin vin sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 m=64
vsense drain vout 0
xcc g vout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
cwire_out g vout 0.971p
cwire_rest g vin 41f
vin vin 0 {vin}
cload vout 0 100p
iload vout 0 pwl(0 {low_load} {edge_start} {low_load} {edge_start + edge_time} {high_load})

* G floats through 1 GOhm from its DC bias
vgate bias 0 0
rgate bias g 1g

* copy of M1 with VOUT held at 1.0 V, swept for the gate bias
xcopy copy_out copy_gate copy_in copy_in sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 m=64
vcopy_in copy_in 0 {vin}
vcopy_out copy_out 0 1.0
vcopy_gate copy_gate 0 0

* bound comparators as thresholds and delays
abelow_low [vout] [above_low] threshold_low
alow above_low low comparator
aabove_high [vout] [above_high] threshold_high
ahigh above_high high delay
.model threshold_low adc_bridge(in_low={vref_low} in_high={vref_low} rise_delay=1p fall_delay=1p)
.model threshold_high adc_bridge(in_low={vref_high} in_high={vref_high} rise_delay=1p fall_delay=1p)
.model comparator d_inverter(rise_delay={comparator_delay} fall_delay={comparator_delay})
.model delay d_buffer(rise_delay={comparator_delay} fall_delay={comparator_delay})

* VOUT turning points
bslope slope 0 v = 1n * ddt(v(vout))
arising [slope] [rising] threshold_zero
afalling rising falling inverter
.model threshold_zero adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)

* The large branch stops at the first turning point of its event, and its flop is held clear between events.
aone [vin] [one] threshold_zero
anot_low low not_low inverter
anot_high high not_high inverter
adown_stop one rising NULL not_low down_stopped NULL flop
aup_stop one falling NULL not_high up_stopped NULL flop
adown_large [low ~down_stopped] down_large gate
aup_large [high ~up_stopped] up_large gate
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model gate d_and(rise_delay=1p fall_delay=1p)

* rail flag
arail [g] [rail] threshold_rail
.model threshold_rail adc_bridge(in_low={vin - rail_margin} in_high={vin - rail_margin} rise_delay=1p fall_delay=1p)
aup_small [high ~rail] up_small gate

alevels [low high down_large up_large up_small] [low_level high_level down_large_level up_large_level up_small_level] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* branches onto G, fading within the headroom of the rails
* They are held off through the operating point, where the comparators would otherwise close the loop.
vrun run 0 pwl(0 0 1n 1)
bdown g 0 i = v(run) * (valley_law * large_current * v(down_large_level) + replica_law * alpha * i(vsense) * v(low_level)
+ + small_current * v(low_level)) * tanh(max(v(g), 0) / headroom)
bup vin g i = v(run) * (valley_law * large_current * v(up_large_level) + replica_law * alpha * i(vsense) * v(high_level)
+ + small_current * v(up_small_level)) * tanh(max(v(vin) - v(g), 0) / headroom)

.csparam vref_low={vref_low}
.csparam vref_high={vref_high}
.csparam edge_start={edge_start}
.csparam stop_time={stop_time}
.csparam cases={cases}

.control
set num_threads=1
let unset = -100

* laws and steps: valley (law b) and replica (law d), each on 0.1 to 10 mA and 1 to 2 mA
* The deck that includes this file says how many of them to run.
compose valley_laws values 1 1 0 0
compose low_loads values 0.1m 1m 0.1m 1m
compose high_loads values 10m 2m 10m 2m

let case = 0
while case < cases
  let valley_law = valley_laws[case]
  let replica_law = 1 - valley_law
  let low_load = low_loads[case]
  let high_load = high_loads[case]
  alterparam valley_law = $&valley_law
  alterparam replica_law = $&replica_law
  alterparam low_load = $&low_load
  alterparam high_load = $&high_load
  reset

  dc vcopy_gate 0 $&vin 1m
  let gate_bias = unset
  meas dc gate_bias find v(copy_gate) when i(vcopy_out)=$&low_load
  if gate_bias = unset
    echo "Error: no gate bias gives $&low_load A"
    quit 1
  end
  alter vgate = $&gate_bias

  tran 10p $&stop_time 0 10p
  let valley = unset
  let valley_time = unset
  meas tran valley min v(vout) from=$&edge_start to=$&stop_time
  meas tran valley_time min_at v(vout) from=$&edge_start to=$&stop_time
  if valley = unset | valley_time = unset
    echo "Error: no valley"
    quit 1
  end
  meas tran highest max v(vout) from=$&valley_time to=$&stop_time
  meas tran last_vout find v(vout) at=$&stop_time

  * recovery ends at the last crossing of either bound, and never if VOUT ends outside
  let last_low = 0
  let last_high = 0
  meas tran last_low when v(vout)=$&vref_low cross=LAST
  meas tran highest_all max v(vout) from=0 to=$&stop_time
  if highest_all > vref_high
    meas tran last_high when v(vout)=$&vref_high cross=LAST
  end
  let recovery = 1
  if last_vout > vref_low & last_vout < vref_high
    let recovery = last_low
    if last_high > last_low
      let recovery = last_high
    end
    let recovery = recovery - edge_start
  end
  let droop = 1.0 - valley
  echo "result law $&valley_law low $&low_load high $&high_load droop $&droop highest $&highest recovery $&recovery"
  let case = case + 1
end
.endc
