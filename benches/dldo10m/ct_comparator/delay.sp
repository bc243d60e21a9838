ct_comparator delay and supply current
* A is powered and auto-zeroed with its input on REF, then armed at 221 ns, and VOUT ramps through REF
* from 300 ns. B stays powered down. The resting current is taken with VOUT at 1.0 V, inside either bound.
vona ona 0 {vin}
vaza aza 0 pwl(0 {vin} 200n {vin} 201n 0)
varma arma 0 pwl(0 0 220n 0 221n {vin})
vena ena 0 pwl(0 0 230n 0 231n {vin})
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1.0 300n 1.0 400n 0.9)

.control
set num_threads=1
{seed}
let half = supply / 2
let unset = -1

* supply current with A armed and VOUT 25 mV inside the bound, then with both halves powered down
tran 100p 290n 0 100p
let resting = unset
meas tran resting avg i(vin) from=250n to=290n
if resting = unset
  echo "Error: no resting current"
  quit 1
end
echo "figure resting_a $&resting"
alter vona dc = 0
tran 100p 100n 0 100p
let off = unset
meas tran off avg i(vin) from=50n to=100n
if off = unset
  echo "Error: no current with both halves off"
  quit 1
end
alter vona dc = $&supply
echo "figure off_a $&off"

* Delay from the crossing of REF to the decision, falling and rising at each slope. Each ramp starts 25 mV
* from REF and runs 100 mV.
foreach slope {slopes}
  let fall_from = bound + 0.025
  let fall_to = bound - 0.075
  let fall_end = 300n + 0.1 / $slope
  let stop = fall_end + 30n
  alter @vout[pwl] = [ 0 $&fall_from 300n $&fall_from $&fall_end $&fall_to ]
  tran 10p $&stop 0 10p
  let cross = unset
  let decide = unset
  meas tran cross when v(vout)=$&bound fall=1 from=250n
  meas tran decide when v(out)=$&half rise=1 from=250n
  if cross = unset
    echo "Error: VOUT did not cross REF at $slope V/s"
    quit 1
  end
  * A decision missing 30 ns after the ramp ends is a result, printed as such.
  if decide = unset
    echo "figure missed_falling_$slope 1"
  else
    let delay = decide - cross
    echo "figure delay_falling_$slope $&delay"
  end

  let rise_from = bound - 0.025
  let rise_to = bound + 0.075
  let rise_end = 300n + 0.1 / $slope
  let stop = rise_end + 30n
  alter @vout[pwl] = [ 0 $&rise_from 300n $&rise_from $&rise_end $&rise_to ]
  tran 10p $&stop 0 10p
  let cross = unset
  let decide = unset
  meas tran cross when v(vout)=$&bound rise=1 from=250n
  meas tran decide when v(out)=$&half fall=1 from=250n
  if cross = unset
    echo "Error: VOUT did not cross REF at $slope V/s"
    quit 1
  end
  if decide = unset
    echo "figure missed_rising_$slope 1"
  else
    let delay = decide - cross
    echo "figure delay_rising_$slope $&delay"
  end
end
echo "bench done"
.endc
.end
