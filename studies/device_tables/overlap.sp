gate-drain capacitance of pfet_01v8_lvt from BSIM4's figures and from an AC run, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
xm drain gate 0 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
vgate gate 0 dc -1.0
vdrain drain 0 dc -0.8 ac 1

.control
set num_threads=1
op
let from_model = @m.xm.msky130_fd_pr__pfet_01v8_lvt[cgdo] - @m.xm.msky130_fd_pr__pfet_01v8_lvt[cgd]
echo Cgd from cgdo less cgd $&from_model F
ac lin 1 1meg 1meg
let from_ac = imag(vgate#branch) / (2 * pi * 1meg)
echo Cgd from the AC gate current $&from_ac F
.endc
.end
