ct_comparator trip point on a slow ramp out through REF, ff, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include push_pull_high.spice
xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb ct_comparator_high
vin vin 0 1.8
vref ref 0 1.025
ib ibias 0 5.625e-08
.csparam supply=1.8
.csparam bound=1.025

* A is auto-zeroed with its input on REF, armed at 221 ns and enabled at 231 ns with VOUT 25 mV inside the
* bound. From 300 ns VOUT ramps out through the bound at 10 mV/us to 25 mV outside it. The trip is VOUT where
* OUT crosses VIN/2, less REF. The decision's delay at this slope, about 10 ns at the slowest, adds 0.1 mV.
vona ona 0 1.8
vaza aza 0 pwl(0 1.8 200n 1.8 201n 0)
varma arma 0 pwl(0 0 220n 0 221n 1.8)
vena ena 0 pwl(0 0 230n 0 231n 1.8)
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1 300n 1 5.3u 1.05)

.control
set num_threads=1

let half = supply / 2
let unset = -1
tran 1n 5.3u 0 1n
let resting = unset
let decide = unset
meas tran resting find v(out) at=290n
meas tran decide when v(out)=$&half fall=1 from=290n
if resting = unset
  echo "Error: OUT was not measured"
  quit 1
end
* OUT must rest on the far side of VIN/2 from its event before the ramp starts
if (-1 * (resting - half)) > 0
  echo "Error: OUT has decided before the ramp"
  quit 1
end
if decide = unset
  echo "Error: OUT made no decision on the ramp"
  quit 1
end
let level = unset
meas tran level find v(vout) at=$&decide
let trip = level - bound
echo "figure trip_v $&trip"
echo "bench done"
.endc
.end
