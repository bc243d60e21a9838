ct_comparator input step of {step} V while armed
* A is armed at 221 ns with VOUT 25 mV inside the bound. VOUT steps by {step} V at 300 ns and back at
* 500 ns, and the stored threshold is read from X as the step decays.
vona ona 0 {vin}
vaza aza 0 pwl(0 {vin} 200n {vin} 201n 0)
varma arma 0 pwl(0 0 220n 0 221n {vin})
vena ena 0 pwl(0 0 230n 0 231n {vin})
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1.0 300n 1.0 301n {top} 500n {top} 501n 1.0)

.control
set num_threads=1
let unset = -1
tran 1n 2500n 0 1n
let before = unset
let soon = unset
let later = unset
meas tran before find v(xdut.xa.x) at=290n
meas tran soon find v(xdut.xa.x) at=600n
meas tran later find v(xdut.xa.x) at=2500n
if before = unset | soon = unset | later = unset
  echo "Error: X was not measured"
  quit 1
end
echo "figure x_before_v $&before"
echo "figure x_100ns_v $&soon"
echo "figure x_2us_v $&later"
echo "bench done"
.endc
.end
