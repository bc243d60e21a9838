ct_comparator threshold after auto-zero and its drift over one interleave period
* A is auto-zeroed with its input on REF and armed at 221 ns with VOUT held at {inside} V until {hold_end}.
* Design review T2 holds VOUT 25 mV below the reference for one interleave period, inside = REF - 0.025 V.
* A 10 mV step on VOUT at the end gives the attenuation from VOUT to each sampling node, XN on C1 and XP on C2.
* Each node's change is referred to VOUT through its attenuation, and the larger bounds the threshold's.
vona ona 0 {vin}
vaza aza 0 pwl(0 {vin} 200n {vin} 201n 0)
varma arma 0 pwl(0 0 220n 0 221n {vin})
vena ena 0 pwl(0 0 230n 0 231n {vin})
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 {inside} {hold_end} {inside} {step_start} {step_top})

.control
set num_threads=1
let unset = -1
tran 1n {stop} 0 1n
let names = unset
foreach node xn xp
  let zeroed = unset
  let armed = unset
  let held = unset
  let stepped = unset
  meas tran zeroed find v(xdut.xa.$node) at=199n
  meas tran armed find v(xdut.xa.$node) at=240n
  meas tran held find v(xdut.xa.$node) at={hold_end}
  meas tran stepped find v(xdut.xa.$node) at={stop}
  if zeroed = unset | armed = unset | held = unset | stepped = unset
    echo "Error: $node was not measured"
    quit 1
  end
  let attenuation = (stepped - held) / ({step_top} - {inside})
  if attenuation < 0.5
    echo "Error: VOUT does not reach $node"
    quit 1
  end
  let injection = (armed - zeroed) / attenuation - ({inside} - bound)
  let drift = (held - armed) / attenuation
  echo "figure attenuation_$node $&attenuation"
  echo "figure injection_$node $&injection"
  echo "figure drift_$node $&drift"
  let drift_$node = drift
end
let drift = drift_xn
if abs(drift_xp) > abs(drift_xn)
  let drift = drift_xp
end
echo "figure drift_v $&drift"
echo "bench done"
.endc
.end
