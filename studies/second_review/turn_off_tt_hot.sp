large branch turn-off on partial load steps, tt, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
.param vin=1.8 low_load=1m high_load=2m
.csparam vin={vin}
.include coarse_down.spice
.end
