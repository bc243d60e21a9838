ct_comparator_low, stage current at auto-zero and at rest, ff, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include ct_comparator_low.spice
xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb ct_comparator_low
vin vin 0 1.8
vref ref 0 0.975
ib ibias 0 2.5e-07
.csparam supply=1.8
.csparam bound=0.975

vona ona 0 1.8
vaza aza 0 pwl(0 1.8 200n 1.8 201n 0)
varma arma 0 pwl(0 0 220n 0 221n 1.8)
vena ena 0 pwl(0 0 230n 0 231n 1.8)
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1.0 300n 1.0 400n 0.9)
.control
set num_threads=1
save all @m.xdut.xa.xp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xnm.msky130_fd_pr__nfet_01v8[id]
tran 100p 290n 0 100p
foreach t 199n 280n
  meas tran r find v(xdut.r) at=$t
  meas tran q find v(xdut.q) at=$t
  meas tran vbp find v(ibias) at=$t
  meas tran y find v(xdut.xa.y) at=$t
  meas tran xn find v(xdut.xa.xn) at=$t
  meas tran xp find v(xdut.xa.xp) at=$t
  meas tran iv find i(vin) at=$t
  meas tran ip1 find @m.xdut.xa.xp1.msky130_fd_pr__pfet_01v8[id] at=$t
  meas tran ipr find @m.xdut.xpr.msky130_fd_pr__pfet_01v8[id] at=$t

  echo "probe at_$t ip1 $&ip1 ipr $&ipr r $&r q $&q vbp $&vbp y $&y xn $&xn xp $&xp i $&iv"
end
echo "figure probed 1"
echo "bench done"
.endc
.end
