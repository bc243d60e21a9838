coupling of the power stage

xdut vin vout g 0 power_stage

vin vin 0 {vdd}
vout vout 0 dc 1.0 pwl(0 1.0 2n 1.0 3n 0.99)

* G is held only through 1 GOhm, so it floats for the whole transient
vgate bias 0 {vdd}
rgate bias g 1g

* .control sees no .param, so vdd and iload come in as vectors
.csparam vdd={vdd}
.csparam iload={iload}

.control
set num_threads=1

* A failed meas leaves its name as it was. Each name is set to this value in
* the plot that its meas writes to, and checked after.
let unset = -100

* gate bias for iload
dc vgate 0 $&vdd 1m
let gate_bias = unset
let leakage = i(vout)[length(i(vout)) - 1]
if leakage >= iload
  * M1 leaks more than iload with G at VIN, as at ff_hot
  let gate_bias = vdd
  print gate_bias
else
  meas dc gate_bias find v(g) when i(vout)=$&iload
end
if gate_bias = unset
  echo "Error: no gate voltage from 0 to $&vdd V gives $&iload A"
  quit 1
end
alter vgate = $&gate_bias

* 10 mV step on vout at 2 ns
tran 20p 8n 0 20p
let gate_before = unset
let gate_after = unset
let out_before = unset
let out_after = unset
meas tran gate_before find v(g) at=2n
meas tran gate_after find v(g) at=7n
meas tran out_before find v(vout) at=2n
meas tran out_after find v(vout) at=7n
if gate_before = unset | gate_after = unset | out_before = unset | out_after = unset
  echo "Error: the step on vout was not measured"
  quit 1
end

let efficiency = (gate_before - gate_after) / (out_before - out_after)
print efficiency
.endc

.end
