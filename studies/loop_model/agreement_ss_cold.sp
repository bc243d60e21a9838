idealised loop against the loop model, ss, -40 C, VIN 1.2 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vin=1.2 low_load=1m high_load=2m cases=4
.csparam vin={vin}
.include loop.spice
.end
