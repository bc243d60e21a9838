nfet_01v8 at W 1 um with and without the kit's start-up settings, ss, -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
xm drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xstrong drain strong 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbelow drain below 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xabove drain above 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vgate gate 0 dc 0.9
vstrong strong 0 dc 1.3
vbelow below 0 dc 1.299
vabove above 0 dc 1.301
vdrain drain 0 dc 0.8

.control
set num_threads=1
op
let current = @m.xm.msky130_fd_pr__nfet_01v8[id]
echo ID at VGS 0.9 V $&current A
let model_gm = @m.xstrong.msky130_fd_pr__nfet_01v8[gm]
let terminal_gm = (@m.xabove.msky130_fd_pr__nfet_01v8[id] - @m.xbelow.msky130_fd_pr__nfet_01v8[id]) / 2m
let ratio = model_gm / terminal_gm
echo at VGS 1.3 V BSIM4 gm $&model_gm S and terminal gm $&terminal_gm S ratio $&ratio
.endc
.end
