* power_stage in the form that signoff extract writes, with M1 and C_C as multiples
.subckt power_stage VIN VOUT G VSS
X0 G VOUT sky130_fd_pr__cap_mim_m3_1 l=25 w=25 m=16
X1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt ad=2.15 pd=10.43 as=2.15 ps=10.43 w=10 l=0.35 m=32
X2 VIN G VOUT VIN sky130_fd_pr__pfet_01v8_lvt ad=2.15 pd=10.43 as=2.15 ps=10.43 w=10 l=0.35 m=32
X3 VOUT VOUT sky130_fd_pr__cap_mim_m3_1 l=5 w=25
Cw0 G VIN 3.85412e-14
Cw1 G VOUT 9.712e-13
Cw2 G VSS 2.76764e-15
Cw3 VIN VOUT 1.3917e-13
.ends power_stage
