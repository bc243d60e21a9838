* As coupling_stage.spice with M1 a thousand times weaker: at most 39 uA with G at 0.
.subckt power_stage VIN VOUT G VSS
cc G VOUT 20p
cg G VIN 1.5p
bm1 VIN VOUT i=20u*pow(max(v(VIN,G)-0.4, 0), 2)
.ends power_stage
