PORTS = ("VIN", "VSS", "VOUT", "REF", "IBIAS", "ONA", "AZA", "ARMA", "ENA", "ONB", "AZB", "ARMB", "ENB", "OUT", "OUTB")
HALF_PORTS = ("VIN", "VSS", "IN", "REF", "VBP", "ON", "AZ", "ARM", "D")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def _size(width, length):
    return f"W={width:g} L={length:g}"


def _inverter(name, output, input_, sizes, supply="VIN"):
    logic = _size(sizes.logic_width_um, sizes.logic_length_um)
    return [f"X{name}N {output} {input_} VSS VSS {NFET} {_size(sizes.logic_width_um / 2, sizes.logic_length_um)}",
            f"X{name}P {output} {input_} {supply} VIN {PFET} {logic}"]


def _nand(name, output, first, second, sizes):
    logic = _size(sizes.logic_width_um, sizes.logic_length_um)
    return [f"X{name}N1 {output} {first} {name}_mid VSS {NFET} {logic}",
            f"X{name}N2 {name}_mid {second} VSS VSS {NFET} {logic}",
            f"X{name}P1 {output} {first} VIN VIN {PFET} {logic}",
            f"X{name}P2 {output} {second} VIN VIN {PFET} {logic}"]


def half(sizes, cell="ct_comparator_half"):
    """One auto-zeroed comparator: C1 onto an NMOS common-source stage, a second stage and an inverter.

    D is high while IN lies below the REF level that C1 stored at the last auto-zero. The second stage's
    load carries twice the first's, so that Z rests high and the inverter draws no current between events.
    ON low opens the footer, and the loads then pull Y and Z up.
    """
    switch = _size(sizes.switch_width_um, sizes.switch_length_um)
    # At VIN 1.2 V and ss a plain PMOS cannot pass 1.0 V or the 0.7 V of X, so the PMOS halves are lvt.
    low_switch = _size(sizes.switch_width_um, 0.35)
    reset = _size(sizes.reset_width_um, sizes.switch_length_um)
    # half-width dummy on X takes back the channel charge of the reset switch
    dummy = _size(sizes.reset_width_um / 2, sizes.switch_length_um)
    source = _size(sizes.input_width_um, sizes.input_length_um)
    unit = _size(sizes.unit_width_um, sizes.load_length_um)
    lines = [f".subckt {cell} {' '.join(HALF_PORTS)}"]
    lines += _inverter("IZ", "AZN", "AZ", sizes)
    lines += _inverter("IA", "ARMN", "ARM", sizes)
    lines += [
        # The power gate is a footer under the two stages. The loads stay biased, so that powering a half
        # up or down reaches VBP, which the other half shares, only through the loads' gate-drain
        # capacitance. An lvt header leaked microamperes at ff_hot, and switching the loads' gates moved
        # VBP by 165 mV and shifted the other half's threshold.
        f"XF FS ON VSS VSS {NFET} {_size(4 * sizes.input_width_um, 0.15)}",
        f"XRN P ARMN REF VSS {NFET} {switch}",
        f"XRP P ARM REF VIN {LVT} {low_switch}",
        f"XIN P ARM IN VSS {NFET} {switch}",
        f"XIP P ARMN IN VIN {LVT} {low_switch}",
        f"XC1 P X {MIM} W={sizes.sampling_side_um:g} L={sizes.sampling_side_um:g}",
        f"XAZ X AZ Y VSS {NFET} {reset}",
        f"XAZP X AZN Y VIN {LVT} {_size(sizes.reset_width_um, 0.35)}",
        f"XAZD X AZN X VSS {NFET} {dummy}",
        f"XM1 Y X FS VSS {NFET} {source}",
        f"XL1 Y VBP VIN VIN {LVT} {unit} m={sizes.load_units}",
        f"XM2 Z Y FS VSS {NFET} {source}",
        f"XL2 Z VBP VIN VIN {LVT} {unit} m={2 * sizes.load_units}",
    ]
    lines += _inverter("ID", "D", "Z", sizes)
    lines.append(f".ends {cell}")
    return lines


def ct_comparator(sizes, cell="ct_comparator", source="sizes"):
    """A bound's comparator: two interleaved halves A and B, the bias mirror and the decision of the enabled one.

    ARM puts VOUT on a half's C1 and EN lets its decision through, a few nanoseconds later, once the half has
    left the level that auto-zero held it at.
    """
    reference = _size(sizes.unit_width_um, sizes.load_length_um)
    lines = [f"* {cell}: written by kealdosizer.netlist from {source}"]
    lines += half(sizes)
    lines += [
        f".subckt {cell} {' '.join(PORTS)}",
        f"XREF IBIAS IBIAS VIN VIN {LVT} {reference}",
        # About 4 pF on VBP. A half powering down lifts VBP through its loads' gate-drain capacitance, and
        # with 0.8 pF the 4 mV kick moved the other half's threshold by as much and lost its decision.
        f"XDEC VIN IBIAS VIN VIN {LVT} W=10 L=10 m=5",
        "XA VIN VSS VOUT REF IBIAS ONA AZA ARMA DA ct_comparator_half",
        "XB VIN VSS VOUT REF IBIAS ONB AZB ARMB DB ct_comparator_half",
    ]
    lines += _nand("NA", "SA", "ENA", "DA", sizes)
    lines += _nand("NB", "SB", "ENB", "DB", sizes)
    lines += _nand("NO", "OUT", "SA", "SB", sizes)
    lines += _inverter("IO", "OUTB", "OUT", sizes)
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)
