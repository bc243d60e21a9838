PORTS = ("VIN", "VSS", "VOUT", "REF", "IBIAS", "ONA", "AZA", "ARMA", "ENA", "ONB", "AZB", "ARMB", "ENB", "OUT", "OUTB")
HALF_PORTS = ("VIN", "VSS", "IN", "REF", "VBP", "R", "ON", "AZ", "ARM", "Z")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
FOOTER_LENGTH_UM = 0.15


def _size(width, length):
    return f"W={width:g} L={length:g}"


def _inverter(name, output, input_, sizes):
    return [f"X{name}N {output} {input_} VSS VSS {NFET} {_size(sizes.logic_width_um / 2, sizes.logic_length_um)}",
            f"X{name}P {output} {input_} VIN VIN {PFET} {_size(sizes.logic_width_um, sizes.logic_length_um)}"]


def _gate(name, first, second, on, off, sizes, length_um=None):
    """A transmission gate of plain devices between first and second, closed while on is high and off low."""
    switch = _size(sizes.switch_width_um, length_um or sizes.switch_length_um)
    return [f"X{name}N {first} {on} {second} VSS {NFET} {switch}",
            f"X{name}P {first} {off} {second} VIN {PFET} {switch}"]


def _series(name, drain, gate, source, device, size, count=2):
    """Devices in series on one gate, which act as one longer device that follows its drain voltage less."""
    body = "VSS" if device == NFET else "VIN"
    nodes = [drain] + [f"{name}_{index}" for index in range(1, count)] + [source]
    return [f"X{name}{index} {nodes[index]} {gate} {nodes[index + 1]} {body} {device} {size}" for index in range(count)]


def half(sizes, cell):
    """One auto-zeroed comparator: C1 and C2 onto a push-pull stage, then C3 onto N2 of a second stage starved on
    its PMOS side.

    Z is high while IN lies above the REF level stored at the last auto-zero. During auto-zero the NMOS N1 is
    shorted from gate to drain through a T-switch and the gate of the PMOS P1 takes VBP, so that the stage
    rests at the reference's operating point, and N2 is shorted from gate to Z against P2 on VBP. Both stages
    then trip where Y and Z stood at auto-zero. ON low opens the footer under both stages.
    """
    lines = [f".subckt {cell} {' '.join(HALF_PORTS)}"]
    lines += _inverter("IZ", "AZN", "AZ", sizes)
    lines += _inverter("IA", "ARMN", "ARM", sizes)

    # input plate, on REF until armed
    plate = _size(sizes.switch_width_um, sizes.switch_length_um)
    plate_lvt = _size(sizes.switch_width_um, 0.35)
    lines += [f"XRN P ARMN REF VSS {NFET} {plate}",
              f"XRP P ARM REF VIN {LVT} {plate_lvt}",
              f"XIN P ARM IN VSS {NFET} {plate}",
              f"XIP P ARMN IN VIN {LVT} {plate_lvt}",
              f"XC1 P XN {MIM} W={sizes.sampling_side_um:g} L={sizes.sampling_side_um:g}",
              f"XC2 P XP {MIM} W={sizes.sampling_side_um:g} L={sizes.sampling_side_um:g}"]

    # T-switch from XN to Y, its middle on R while open
    lines += _gate("S1", "XN", "M", "AZ", "AZN", sizes)
    lines += _gate("S2", "M", "Y", "AZ", "AZN", sizes)
    lines += _gate("S3", "M", "R", "AZN", "AZ", sizes)

    # stacked switch from XP to VBP
    lines += _gate("T1", "XP", "MP", "AZ", "AZN", sizes)
    lines += _gate("T2", "MP", "VBP", "AZ", "AZN", sizes)

    lines += [
        f"XF FS ON VSS VSS {NFET} {_size(4 * sizes.input_width_um, FOOTER_LENGTH_UM)}",
        f"XN1 Y XN FS VSS {NFET} {_size(sizes.input_width_um, sizes.input_length_um)}",
        f"XP1 Y XP VIN VIN {PFET} {_size(sizes.pull_up_unit_um, sizes.pull_up_length_um)} m={sizes.units}",
    ]

    # second stage, Y onto N2 through C3
    coupling = f"W={sizes.coupling_side_um:g} L={sizes.coupling_side_um:g}"
    lines.append(f"XC3 Y WN {MIM} {coupling}")

    # T-switch from WN to Z, its middle on R while open, with long devices next to WN
    lines += _gate("U1", "WN", "UN", "AZ", "AZN", sizes, sizes.hold_switch_length_um)
    lines += _gate("U2", "UN", "Z", "AZ", "AZN", sizes)
    lines += _gate("U3", "UN", "R", "AZN", "AZ", sizes)

    lines += [
        f"XN2 Z WN FS VSS {NFET} {_size(sizes.second_width_um, sizes.input_length_um)}",
        f"XP2 Z VBP VIN VIN {PFET} {_size(sizes.pull_up_unit_um, sizes.pull_up_length_um)} m={sizes.starved_units}",
        f".ends {cell}",
    ]
    return lines


def ct_comparator(sizes, cell=None, source="sizes"):
    """A bound's comparator: two interleaved halves A and B, the bias reference and the decision of the enabled ones.

    The reference holds a replica of a half's first stage at auto-zero: one unit of P1, whose gate is VBP, into a
    long NMOS diode that sits at N1's gate voltage, so that the replica's drain R lies where N1 holds Y. A
    long-channel mirror puts IBIAS, scaled up, into a second such diode, whose voltage RT is the target. A
    pseudo-differential pair of long-channel devices compares R with RT and drives VBP until the replica
    carries the target current.
    """
    cell = cell or sizes.cell
    half_cell = f"{cell}_half"
    replica = _size(sizes.replica_width_um, sizes.replica_length_um)
    unit_p = _size(sizes.pull_up_unit_um, sizes.pull_up_length_um)
    long_p = _size(sizes.mirror_width_um, sizes.mirror_length_um)
    long_n = _size(sizes.compare_width_um, sizes.mirror_length_um)
    lines = [f"* {cell}: written by kealdosizer.netlist from {source}"]
    lines += half(sizes, half_cell)
    lines += [
        f".subckt {cell} {' '.join(PORTS)}",
        *_series("PI", "IBIAS", "IBIAS", "VIN", LVT, long_p),
        *_series("PT", "RT", "IBIAS", "VIN", LVT, f"{long_p} m={sizes.target_ratio}"),
        *_series("NT", "RT", "RT", "VSS", NFET, replica, sizes.replica_stack),
        f"XPR R VBP VIN VIN {PFET} {unit_p}",
        *_series("NR", "R", "R", "VSS", NFET, replica, sizes.replica_stack),
        *_series("NQ", "Q", "R", "VSS", NFET, long_n, sizes.compare_stack),
        *_series("PQ", "Q", "Q", "VIN", LVT, long_p),
        *_series("NV", "VBP", "RT", "VSS", NFET, long_n, sizes.compare_stack),
        *_series("PV", "VBP", "Q", "VIN", LVT, long_p),
        # an lvt MOS capacitor of about 0.8 pF a unit holds VBP against the halves' auto-zero
        f"XDEC VIN VBP VIN VIN {LVT} W=10 L=10 m={sizes.decoupling_units}",
        f"XA VIN VSS VOUT REF VBP R ONA AZA ARMA ZA {half_cell}",
        f"XB VIN VSS VOUT REF VBP R ONB AZB ARMB ZB {half_cell}",
    ]
    lines += _inverter("IEA", "ENAN", "ENA", sizes)
    lines += _inverter("IEB", "ENBN", "ENB", sizes)
    # OUT = not ((ZA or not ENA) and (ZB or not ENB)), with Z next to OUT in each stack
    logic = _size(sizes.decision_nmos_um, sizes.logic_length_um)
    pull_up = _size(sizes.decision_width_um, sizes.logic_length_um)
    lines += [
        f"XO1 OUT ZA OM VSS {NFET} {logic}",
        f"XO2 OUT ENAN OM VSS {NFET} {logic}",
        f"XO3 OM ZB VSS VSS {NFET} {logic}",
        f"XO4 OM ENBN VSS VSS {NFET} {logic}",
        f"XO5 OUT ZA OA VIN {PFET} {pull_up}",
        f"XO6 OA ENAN VIN VIN {PFET} {pull_up}",
        f"XO7 OUT ZB OB VIN {PFET} {pull_up}",
        f"XO8 OB ENBN VIN VIN {PFET} {pull_up}",
    ]
    lines += _inverter("IO", "OUTB", "OUT", sizes)
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)
