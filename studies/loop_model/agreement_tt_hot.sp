idealised loop against the loop model, tt, 125 C, VIN 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 125
.param vin=1.8 low_load=1m high_load=2m cases=4
.csparam vin={vin}
.include loop.spice
.end
