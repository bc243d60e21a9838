One ngspice start with the combined models and one operating point, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
xn d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
vd d 0 1.8
vg g 0 0.9
.control
op
print i(vd)
.endc
.end
