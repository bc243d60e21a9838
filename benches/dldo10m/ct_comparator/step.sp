ct_comparator input step to {top} V for 300 ns while armed
* A is auto-zeroed, armed at 221 ns with VOUT 25 mV inside the bound, and VOUT steps to {top} V at 300 ns and
* back at 600 ns. Design review T2 takes the step to 0.3 V below the reference, top = REF - 0.3 V.
* The step itself gives the attenuation from VOUT to each sampling node, XN on C1 and XP on C2, and the shift
* of each node once VOUT is back, referred to VOUT through its attenuation, bounds the shift of the threshold,
* which lies between the two.
vona ona 0 {vin}
vaza aza 0 pwl(0 {vin} 200n {vin} 201n 0)
varma arma 0 pwl(0 0 220n 0 221n {vin})
vena ena 0 pwl(0 0 230n 0 231n {vin})
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1.0 300n 1.0 301n {top} 600n {top} 601n 1.0)

.control
set num_threads=1
let unset = -1
let step = {top} - 1.0
tran 1n 700n 0 1n
let n_before = unset
let n_during = unset
let n_after = unset
let p_before = unset
let p_during = unset
let p_after = unset
meas tran n_before find v(xdut.xa.xn) at=290n
meas tran n_during find v(xdut.xa.xn) at=310n
meas tran n_after find v(xdut.xa.xn) at=690n
meas tran p_before find v(xdut.xa.xp) at=290n
meas tran p_during find v(xdut.xa.xp) at=310n
meas tran p_after find v(xdut.xa.xp) at=690n
if n_before = unset | n_during = unset | n_after = unset | p_before = unset | p_during = unset | p_after = unset
  echo "Error: XN or XP was not measured"
  quit 1
end
let n_attenuation = (n_during - n_before) / step
let p_attenuation = (p_during - p_before) / step
if n_attenuation < 0.5 | p_attenuation < 0.5
  echo "Error: VOUT does not reach XN or XP"
  quit 1
end
let n_shift = (n_after - n_before) / n_attenuation
let p_shift = (p_after - p_before) / p_attenuation
let shift = n_shift
if abs(p_shift) > abs(n_shift)
  let shift = p_shift
end
echo "figure attenuation_n $&n_attenuation"
echo "figure attenuation_p $&p_attenuation"
echo "figure shift_n_v $&n_shift"
echo "figure shift_p_v $&p_shift"
echo "figure threshold_shift_v $&shift"
echo "bench done"
.endc
.end
