ct_comparator threshold after auto-zero and its drift over one interleave period, ff, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include ct_comparator_low.spice
xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb ct_comparator_low
vin vin 0 1.8
vref ref 0 0.975
ib ibias 0 2.5e-07
.csparam supply=1.8
.csparam bound=0.975

* A is auto-zeroed with its input on REF and armed at 221 ns with VOUT held at 0.95 V until 2.221e-06.
* Design review T2 holds VOUT 25 mV below the reference for one interleave period, inside = REF - 0.025 V.
* A 10 mV step on VOUT at the end gives the attenuation from VOUT to each sampling node, XN on C1 and XP on C2.
* Each node's change is referred to VOUT through its attenuation, and the larger bounds the threshold's.
vona ona 0 1.8
vaza aza 0 pwl(0 1.8 200n 1.8 201n 0)
varma arma 0 pwl(0 0 220n 0 221n 1.8)
vena ena 0 pwl(0 0 230n 0 231n 1.8)
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 0.95 2.221e-06 0.95 2.222e-06 0.96)

.control
set num_threads=1
let unset = -1
tran 1n 2.271e-06 0 1n
let names = unset
foreach node xn xp
  let zeroed = unset
  let armed = unset
  let held = unset
  let stepped = unset
  meas tran zeroed find v(xdut.xa.$node) at=199n
  meas tran armed find v(xdut.xa.$node) at=240n
  meas tran held find v(xdut.xa.$node) at=2.221e-06
  meas tran stepped find v(xdut.xa.$node) at=2.271e-06
  if zeroed = unset | armed = unset | held = unset | stepped = unset
    echo "Error: $node was not measured"
    quit 1
  end
  let attenuation = (stepped - held) / (0.96 - 0.95)
  if attenuation < 0.5
    echo "Error: VOUT does not reach $node"
    quit 1
  end
  let injection = (armed - zeroed) / attenuation - (0.95 - bound)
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
