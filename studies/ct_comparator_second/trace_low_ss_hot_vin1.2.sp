ct_comparator trace of a falling decision, ss, 125 C, VIN 1.2 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.include ct_comparator_low.spice
xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb ct_comparator_low
vin vin 0 1.2
vref ref 0 0.975
ib ibias 0 2.5e-07
.csparam supply=1.2
.csparam bound=0.975

vona ona 0 1.2
vaza aza 0 pwl(0 1.2 200n 1.2 201n 0)
varma arma 0 pwl(0 0 220n 0 221n 1.2)
vena ena 0 pwl(0 0 230n 0 231n 1.2)
vonb onb 0 0
vazb azb 0 0
varmb armb 0 0
venb enb 0 0
vout vout 0 pwl(0 1.0 300n 1.0 305n 0.9)
.control
set num_threads=1
let half = supply / 2
tran 10p 320n 0 10p
meas tran cross when v(vout)=$&bound fall=1 from=250n
meas tran y0 find v(xdut.xa.y) at=199n
meas tran yrest find v(xdut.xa.y) at=299n
meas tran ycross find v(xdut.xa.y) at=$&cross
let ytrip = y0 + 0.03
meas tran tytrip when v(xdut.xa.y)=$&ytrip rise=1 from=299n
meas tran tz when v(xdut.za)=$&half fall=1 from=299n
meas tran tout when v(out)=$&half rise=1 from=299n
meas tran irest avg i(vin) from=250n to=299n
let dy = tytrip - cross
let dz = tz - cross
let dout = tout - cross
echo "trace y0 $&y0 yrest $&yrest ycross $&ycross ytrip_at $&dy z_at $&dz out_at $&dout irest $&irest"
echo "figure traced 1"
echo "bench done"
.endc
.end
