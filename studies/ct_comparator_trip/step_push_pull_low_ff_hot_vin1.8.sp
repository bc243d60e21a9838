ct_comparator threshold shift after VOUT spent 300 ns at 0.3 V below REF, ff, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include push_pull_low.spice
xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb ct_comparator_low
vin vin 0 1.8
vref ref 0 0.975
ib ibias 0 2.5e-07
.csparam supply=1.8
.csparam bound=0.975

* A is auto-zeroed with its input on REF, armed at 221 ns and enabled at 231 ns with VOUT 25 mV inside the
* bound, and VOUT then ramps out through the bound at 10 mV/us, as in the trip bench. The ramp runs twice, at
* once and after VOUT spent 300 ns at 0.3 V below REF, and the shift is the second trip less the first.
vona ona 0 1.8
vaza aza 0 pwl(0 1.8 200n 1.8 201n 0)
varma arma 0 pwl(0 0 220n 0 221n 1.8)
vena ena 0 pwl(0 0 230n 0 231n 1.8)
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1 300n 1 5.3u 0.95)

.control
set num_threads=1
let half = supply / 2
let unset = -1
let trips = vector(2)
let starts = vector(2)
let starts[0] = 290e-9
let starts[1] = 7e-07
let run = 0
while run < 2
  if run = 1
    alter @vout[pwl] = [ 0 1 3e-07 1 3.01e-07 0.675 6e-07 0.675 6.01e-07 1 7e-07 1 5.7e-06 0.95 ]
  end
  tran 1n 5.7e-06 0 1n
  let start = starts[run]
  let resting = unset
  let decide = unset
  meas tran resting find v(out) at=$&start
  meas tran decide when v(out)=$&half rise=1 from=$&start
  if resting = unset
    echo "Error: OUT was not measured"
    quit 1
  end
  if (1 * (resting - half)) > 0
    echo "Error: OUT has decided before the ramp"
    quit 1
  end
  if decide = unset
    echo "Error: OUT made no decision on the ramp"
    quit 1
  end
  let level = unset
  meas tran level find v(vout) at=$&decide
  let trips[run] = level - bound
  let run = run + 1
end
let trip = trips[0]
let shift = trips[1] - trips[0]
echo "figure trip_v $&trip"
echo "figure threshold_shift_v $&shift"
echo "bench done"
.endc
.end
