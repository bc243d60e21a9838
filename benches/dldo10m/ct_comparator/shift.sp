ct_comparator threshold shift after VOUT {excursion}
* A is auto-zeroed with its input on REF, armed at 221 ns and enabled at 231 ns with VOUT 25 mV inside the
* bound, and VOUT then ramps out through the bound at 10 mV/us, as in the trip bench. The ramp runs twice, at
* once and after VOUT {excursion}, and the shift is the second trip less the first.
vona ona 0 {vin}
vaza aza 0 pwl(0 {vin} 200n {vin} 201n 0)
varma arma 0 pwl(0 0 220n 0 221n {vin})
vena ena 0 pwl(0 0 230n 0 231n {vin})
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 {start} 300n {start} 5.3u {end})

.control
set num_threads=1
let half = supply / 2
let unset = -1
let trips = vector(2)
let starts = vector(2)
let starts[0] = 290e-9
let starts[1] = {ramp_start}
let run = 0
while run < 2
  if run = 1
    alter @vout[pwl] = [ {after} ]
  end
  tran 1n {stop} 0 1n
  let start = starts[run]
  let resting = unset
  let decide = unset
  meas tran resting find v(out) at=$&start
  meas tran decide when v(out)=$&half {event}=1 from=$&start
  if resting = unset
    echo "Error: OUT was not measured"
    quit 1
  end
  if ({event_sign} * (resting - half)) > 0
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
