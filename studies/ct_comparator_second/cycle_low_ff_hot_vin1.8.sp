ct_comparator supply current over one interleave period of 2e-06 s, ff, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include ct_comparator_low.spice
xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb ct_comparator_low
vin vin 0 1.8
vref ref 0 0.975
ib ibias 0 2.5e-07
.csparam supply=1.8
.csparam bound=0.975

* Both halves are auto-zeroed from 0 ns, as they are after start-up, and A is then powered down while B
* watches from 170 ns. A is powered and auto-zeroed again half a period in, at TA, armed 160 ns later and
* enabled 10 ns after that, and B is disabled 200 ns after TA, disarmed 5 ns later and powered down 5 ns
* after that. B comes back the same way from TB, one period in, and A leaves. VOUT stays at 1.0 V, inside
* the bound. The supply current, the bias reference's included, is averaged over one period from TA.
.param ta = {2e-06 / 2}
.param tb = {2e-06}
.param tend = {1.5 * 2e-06}
.csparam ta = {2e-06 / 2}
.csparam tend = {1.5 * 2e-06}
vona ona 0 pwl(0 1.8 160n 1.8 161n 0 {ta} 0 {ta + 1e-9} 1.8 {tb + 210e-9} 1.8 {tb + 211e-9} 0)
vaza aza 0 pwl(0 1.8 150n 1.8 151n 0 {ta} 0 {ta + 1e-9} 1.8 {ta + 150e-9} 1.8 {ta + 151e-9} 0)
varma arma 0 pwl(0 0 {ta + 160e-9} 0 {ta + 161e-9} 1.8 {tb + 205e-9} 1.8 {tb + 206e-9} 0)
vena ena 0 pwl(0 0 {ta + 170e-9} 0 {ta + 171e-9} 1.8 {tb + 200e-9} 1.8 {tb + 201e-9} 0)
vonb onb 0 pwl(0 1.8 {ta + 210e-9} 1.8 {ta + 211e-9} 0 {tb} 0 {tb + 1e-9} 1.8)
vazb azb 0 pwl(0 1.8 150n 1.8 151n 0 {tb} 0 {tb + 1e-9} 1.8 {tb + 150e-9} 1.8 {tb + 151e-9} 0)
varmb armb 0 pwl(0 0 160n 0 161n 1.8 {ta + 205e-9} 1.8 {ta + 206e-9} 0 {tb + 160e-9} 0 {tb + 161e-9} 1.8)
venb enb 0 pwl(0 0 170n 0 171n 1.8 {ta + 200e-9} 1.8 {ta + 201e-9} 0 {tb + 170e-9} 0 {tb + 171e-9} 1.8)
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
