PORTS = ("VIN", "VOUT", "G", "VSS")


def power_stage(stage, cell="power_stage", source="sizes"):
    """SPICE subcircuit of M1 and C_C. VSS ties only the guard ring, so no device in the schematic uses it."""
    lines = [
        f"* {cell}: written by kealdosizer.netlist from {source}",
        f".subckt {cell} {' '.join(PORTS)}",
        f"XM1 VOUT G VIN VIN sky130_fd_pr__pfet_01v8_lvt L={stage.m1_length_um:g} W={stage.finger_width_um:g}"
        f" m={stage.fingers}",
        f"XCC G VOUT sky130_fd_pr__cap_mim_m3_1 W={stage.unit_side_um:g} L={stage.unit_side_um:g} m={stage.units}",
        f".ends {cell}",
        "",
    ]
    return "\n".join(lines)
