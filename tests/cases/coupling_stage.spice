* Stand-in power_stage for the coupling bench: ideal C_C and C_G, and M1 as a
* square-law current from VIN to VOUT set by G alone, so that the bench must
* read C_C/(C_C+C_G) = 20/21.5 and bias G at 1.8 - 0.4 - sqrt(100u/20m) V.
.subckt power_stage VIN VOUT G VSS
cc G VOUT 20p
cg G VIN 1.5p
bm1 VIN VOUT i=20m*pow(max(v(VIN,G)-0.4, 0), 2)
.ends power_stage
