ct_comparator hand-over from A to B and back with VOUT held at {held}
* Both halves are auto-zeroed from 0 ns, as after a long enough start-up, and B is then powered down. A is
* auto-zeroed until 400 ns and runs first. B is powered and auto-zeroed again from 500 ns, armed at 611 ns
* and enabled at 631 ns, and A is disabled at 700 ns, disarmed and powered down. A comes back the same way
* from 1100 ns, and B leaves at 1300 ns. The check starts at 480 ns, once A's first decision has been made,
* since 5 mV from the bound takes A tens of nanoseconds to decide.
vona ona 0 pwl(0 {vin} 710n {vin} 711n 0 1100n 0 1101n {vin})
vaza aza 0 pwl(0 {vin} 400n {vin} 401n 0 1100n 0 1101n {vin} 1200n {vin} 1201n 0)
varma arma 0 pwl(0 0 420n 0 421n {vin} 705n {vin} 706n 0 1210n 0 1211n {vin})
vena ena 0 pwl(0 0 425n 0 426n {vin} 700n {vin} 701n 0 1230n 0 1231n {vin})
vonb onb 0 pwl(0 {vin} 160n {vin} 161n 0 500n 0 501n {vin} 1310n {vin} 1311n 0)
vazb azb 0 pwl(0 {vin} 150n {vin} 151n 0 500n 0 501n {vin} 600n {vin} 601n 0)
varmb armb 0 pwl(0 0 610n 0 611n {vin} 1305n {vin} 1306n 0)
venb enb 0 pwl(0 0 630n 0 631n {vin} 1300n {vin} 1301n 0)
vout vout 0 {held}

.control
set num_threads=1
let unset = -1
tran 1n 1500n 0 1n
let lowest = unset
let highest = unset
meas tran lowest min v(out) from=480n to=1500n
meas tran highest max v(out) from=480n to=1500n
if lowest = unset | highest = unset
  echo "Error: the decision was not measured"
  quit 1
end
echo "figure lowest_v $&lowest"
echo "figure highest_v $&highest"
echo "bench done"
.endc
.end
