xdut vin 0 vout ref ibias ona aza arma ena onb azb armb enb out outb {cell}
vin vin 0 {vin}
vref ref 0 {ref}
ib ibias 0 {bias}
.csparam supply={vin}
.csparam bound={ref}
