* As coupling_stage.spice with C_C and C_G swapped, so the bench must read 1.5/21.5.
.subckt power_stage VIN VOUT G VSS
cc G VOUT 1.5p
cg G VIN 20p
bm1 VIN VOUT i=20m*pow(max(v(VIN,G)-0.4, 0), 2)
.ends power_stage
