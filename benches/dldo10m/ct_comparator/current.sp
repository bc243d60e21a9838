ct_comparator supply current
* A is powered, auto-zeroed with its input on REF and armed at 221 ns, with VOUT 25 mV inside the bound.
* B stays powered down.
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

echo "bench done"
.endc
.end
