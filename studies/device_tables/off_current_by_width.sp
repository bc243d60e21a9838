off current of pfet_01v8_lvt against finger width, ff, 125 C, VDS 0.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param width=10 length=0.35
xm drain gate 0 0 sky130_fd_pr__pfet_01v8_lvt w={width} l={length}
vgate gate 0 dc 0
vdrain drain 0 dc -0.8

.control
set num_threads=1
foreach length 0.35 0.5 1.0
  foreach width 1 5 10 640
    alterparam length = $length
    alterparam width = $width
    reset
    op
    let per_mm = i(vdrain) / $width * 1e9
    echo L $length um, W $width um: $&per_mm uA per mm
  end
end
.endc
.end
