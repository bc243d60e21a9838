ct_comparator supply current over one interleave period of {period} s
* Both halves are auto-zeroed from 0 ns, as after a long enough start-up, and A is then powered down while B
* watches from 170 ns. A is powered and auto-zeroed again half a period in, at TA, armed 160 ns later and
* enabled 10 ns after that, and B is disabled 200 ns after TA, disarmed 5 ns later and powered down 5 ns
* after that. B comes back the same way from TB, one period in, and A leaves. VOUT stays at 1.0 V, inside
* the bound. The supply current, the bias reference's included, is averaged over one period from TA.
.param ta = {{{period} / 2}}
.param tb = {{{period}}}
.param tend = {{1.5 * {period}}}
.csparam ta = {{{period} / 2}}
.csparam tend = {{1.5 * {period}}}
vona ona 0 pwl(0 {vin} 160n {vin} 161n 0 {{ta}} 0 {{ta + 1e-9}} {vin} {{tb + 210e-9}} {vin} {{tb + 211e-9}} 0)
vaza aza 0 pwl(0 {vin} 150n {vin} 151n 0 {{ta}} 0 {{ta + 1e-9}} {vin} {{ta + 150e-9}} {vin} {{ta + 151e-9}} 0)
varma arma 0 pwl(0 0 {{ta + 160e-9}} 0 {{ta + 161e-9}} {vin} {{tb + 205e-9}} {vin} {{tb + 206e-9}} 0)
vena ena 0 pwl(0 0 {{ta + 170e-9}} 0 {{ta + 171e-9}} {vin} {{tb + 200e-9}} {vin} {{tb + 201e-9}} 0)
vonb onb 0 pwl(0 {vin} {{ta + 210e-9}} {vin} {{ta + 211e-9}} 0 {{tb}} 0 {{tb + 1e-9}} {vin})
vazb azb 0 pwl(0 {vin} 150n {vin} 151n 0 {{tb}} 0 {{tb + 1e-9}} {vin} {{tb + 150e-9}} {vin} {{tb + 151e-9}} 0)
varmb armb 0 pwl(0 0 160n 0 161n {vin} {{ta + 205e-9}} {vin} {{ta + 206e-9}} 0 {{tb + 160e-9}} 0 {{tb + 161e-9}} {vin})
venb enb 0 pwl(0 0 170n 0 171n {vin} {{ta + 200e-9}} {vin} {{ta + 201e-9}} 0 {{tb + 170e-9}} 0 {{tb + 171e-9}} {vin})
vout vout 0 1.0

.control
set num_threads=1
let unset = -1
tran 1n $&tend 0 1n
let average = unset
let lowest = unset
let highest = unset
meas tran average avg i(vin) from=$&ta to=$&tend
meas tran lowest min v(out) from=300n to=$&tend
meas tran highest max v(out) from=300n to=$&tend
if average = unset | lowest = unset | highest = unset
  echo "Error: the period was not measured"
  quit 1
end
echo "figure average_a $&average"
echo "figure lowest_v $&lowest"
echo "figure highest_v $&highest"
echo "bench done"
.endc
.end
