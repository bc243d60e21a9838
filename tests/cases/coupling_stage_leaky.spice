* As coupling_stage.spice with 500 uA of leakage, above iload even with G at VIN.
.subckt power_stage VIN VOUT G VSS
cc G VOUT 20p
cg G VIN 1.5p
bm1 VIN VOUT i=500u+20m*pow(max(v(VIN,G)-0.4, 0), 2)
.ends power_stage
