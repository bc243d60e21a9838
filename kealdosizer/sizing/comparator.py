import ast
import math
import operator
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import kit
from ..devices import TableError

INPUT_DEVICE = "sky130_fd_pr__nfet_01v8"
LOAD_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
LOGIC_PMOS = "sky130_fd_pr__pfet_01v8"
LOAD_TABLE_WIDTH_UM = 5
FOOTER_LENGTH_UM = 0.15
LVT_SWITCH_LENGTH_UM = 0.35
SIZING_CORNER = ("tt", 27)
GRID_UM = 0.01
MINIMUM_WIDTH_UM = {INPUT_DEVICE: 0.42, LOAD_DEVICE: 0.42}


class ComparatorError(ValueError):
    pass


@dataclass(frozen=True)
class ComparatorSizes:
    stage_current_a: float
    reference_ratio: float
    input_width_um: float
    input_length_um: float
    input_gm_id: float
    load_width_um: float
    load_length_um: float
    load_gm_id: float
    sampling_side_um: float
    switch_width_um: float = 0.42
    switch_length_um: float = 0.15
    reset_width_um: float = 0.84
    logic_width_um: float = 0.84
    logic_length_um: float = 0.15

    @property
    def unit_width_um(self):
        """Width of one load unit. The reference is one unit, each first stage's load several."""
        return max(snap(self.load_width_um * self.reference_ratio), MINIMUM_WIDTH_UM[LOAD_DEVICE])

    @property
    def load_units(self):
        return round(1 / self.reference_ratio)

    @property
    def bias_current_a(self):
        """The current that the IBIAS port sinks for the stage current."""
        return self.stage_current_a / self.load_units

    @property
    def resting_current_a(self):
        """Supply current with one half armed and VOUT inside the bound: the reference and the first stage.

        The second stage draws its current only while Z is pulled down, during a decision.
        """
        return self.bias_current_a + self.stage_current_a


def snap(width_um):
    return round(round(width_um / GRID_UM) * GRID_UM, 2)


def width_for(tables, device, length_um, gm_id, current_a, vds):
    """Width that carries current_a at the given gm/ID, from the table at the sizing corner."""
    table = tables.table(device, *SIZING_CORNER, None if device != LOAD_DEVICE else 5)
    vgs = table.axes["VGS"]
    ratio = table.look_up("GM_ID", length_um, vgs, vds)
    current = table.look_up("ID", length_um, vgs, vds) / table.width_um
    # the strong-inversion side of the gm/ID curve, where it falls with VGS
    peak = int(np.argmax(ratio))
    falling, density = ratio[peak:], current[peak:]
    if not falling[-1] <= gm_id <= falling[0]:
        raise ComparatorError(f"{device} at L {length_um} um reaches gm/ID {falling[-1]:.1f} to {falling[0]:.1f}, "
                              f"not {gm_id}")
    per_um = float(np.interp(-gm_id, -falling, density))
    width = snap(current_a / per_um)
    if width < MINIMUM_WIDTH_UM[device]:
        raise ComparatorError(f"{device} needs {width} um for {current_a:.3g} A at gm/ID {gm_id}, under the "
                              f"{MINIMUM_WIDTH_UM[device]} um minimum; lengthen it or lower gm/ID")
    return width


def size(tables, stage_current_a=2.4e-6, input_gm_id=15.0, input_length_um=0.5, load_gm_id=10.0,
         load_length_um=1.0, reference_ratio=0.125, sampling_f=200e-15):
    """Sizes of one auto-zeroed comparator of the pair from its stage current and gm/ID targets."""
    if not (0 < stage_current_a < 1e-3 and 0 < reference_ratio <= 1 and sampling_f > 0):
        raise ComparatorError("stage current, reference ratio and sampling capacitance must be positive and small")
    if abs(1 / reference_ratio - round(1 / reference_ratio)) > 1e-9:
        raise ComparatorError(f"the reference ratio {reference_ratio} is not one over a whole number of load units")
    try:
        input_width = width_for(tables, INPUT_DEVICE, input_length_um, input_gm_id, stage_current_a, 0.4)
        load_width = width_for(tables, LOAD_DEVICE, load_length_um, load_gm_id, stage_current_a, 0.3)
    except TableError as error:
        raise ComparatorError(str(error)) from error
    area, offset = kit.mim_parameters("nom")
    side = snap(math.sqrt(sampling_f / area) - offset)
    return ComparatorSizes(stage_current_a, reference_ratio, input_width, input_length_um, input_gm_id, load_width,
                           load_length_um, load_gm_id, side)


# hand calculations

# The netlist gives no diffusion area or perimeter, which the kit's models then take as zero, so of a
# drain's junction only the sidewall along the gate edge counts until there is a layout.
JUNCTION_KEYS = ("cjswg", "pbswg", "mjswg")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def _models_folder():
    return kit.model_library().parent / "continuous"


@lru_cache(maxsize=None)
def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ComparatorError(f"{path} is missing")
    return path.read_text()


def _evaluate(expression, names, seen=()):
    """A braced value of the model files, with its names looked up in turn."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in names or name in seen:
                raise ComparatorError(f"the kit's models give no value for {name}")
            return _evaluate(names[name], names, (*seen, name))
        raise ComparatorError(f"cannot read {expression!r} in the kit's models")

    try:
        return value(ast.parse(expression.strip().strip("{}"), mode="eval").body)
    except (SyntaxError, ZeroDivisionError) as error:
        raise ComparatorError(f"cannot read {expression!r} in the kit's models") from error


@lru_cache(maxsize=None)
def junction(device, process, folder=None):
    """Gate-edge junction of a drain from the kit's models: F per um of width at zero bias, potential and grading.

    A drain value that the models leave out is the source's, as in BSIM4. The Monte Carlo terms, which lie
    outside the braces, are left off, and corner_factor is 1 as every corner of the library sets it.
    """
    folder = Path(folder) if folder else _models_folder()
    models = _read(folder / "models_fet.spice")
    body = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", models, re.M | re.S)
    if not body:
        raise ComparatorError(f"no {device} in {folder / 'models_fet.spice'}")
    names = {"corner_factor": "1"}
    for file in ("models_global.spice", f"parameters_fet_{process}.spice"):
        names.update((name.lower(), value) for name, value in
                     re.findall(r"\b(\w+)\s*=\s*(\{[^{}]*\})", _read(folder / file)))
    found = []
    for key in JUNCTION_KEYS:
        values = set(re.findall(rf"\b{key}d\s*=\s*(\{{[^{{}}]*\}}|[-+.\w]+)", body.group(0), re.I)) or \
            set(re.findall(rf"\b{key}s\s*=\s*(\{{[^{{}}]*\}}|[-+.\w]+)", body.group(0), re.I))
        if len(values) != 1:
            raise ComparatorError(f"{device}: the kit's models give {len(values)} values of {key}d and {key}s, "
                                  "not one")
        found.append(_evaluate(values.pop(), names))
    capacitance, potential, grading = found
    if not (capacitance > 0 and potential > 0 and 0 < grading < 1):
        raise ComparatorError(f"{device}: junction of {capacitance:g} F/m, {potential:g} V and grading {grading:g} "
                              "is not usable")
    return capacitance * 1e-6, potential, grading


def junction_capacitance(device, process, width_um, low_v, high_v):
    """Mean capacitance of a gate-edge junction of width_um while its reverse bias moves between low_v and high_v."""
    capacitance, potential, grading = junction(device, process)
    if high_v < low_v:
        low_v, high_v = high_v, low_v
    if high_v - low_v < 1e-6:
        return width_um * capacitance * (1 + low_v / potential) ** -grading
    charge = potential / (1 - grading) * ((1 + high_v / potential) ** (1 - grading)
                                          - (1 + low_v / potential) ** (1 - grading))
    return width_um * capacitance * charge / (high_v - low_v)


def _per_um(tables, device, corner, quantity, length_um, vgs, vds):
    """A table's figure per um of width, averaged where vgs is a sweep."""
    table = tables.table(device, *corner, LOAD_TABLE_WIDTH_UM if device == LOAD_DEVICE else None)
    return float(np.mean(table.look_up(quantity, length_um, vgs, vds))) / table.width_um


def stage_current_a(tables, sizes, corner, bias_a, vds):
    """Current of the first stage's load at vds when IBIAS sinks bias_a, each unit mirroring the reference diode."""
    density = bias_a / sizes.unit_width_um
    vgs = 0.5
    for _ in range(8):
        vgs = tables.vgs_for_current(LOAD_DEVICE, *corner, sizes.load_length_um, density, vgs,
                                     width_um=LOAD_TABLE_WIDTH_UM)
    reference = _per_um(tables, LOAD_DEVICE, corner, "ID", sizes.load_length_um, vgs, vgs)
    load = _per_um(tables, LOAD_DEVICE, corner, "ID", sizes.load_length_um, vgs, vds)
    return bias_a * sizes.load_units * load / reference


def _gate_load(tables, corner, vin_v, length_um, nmos_um, pmos_um):
    """Gate capacitance of a logic input of the given NMOS and PMOS widths, averaged over the swing."""
    swing = np.linspace(0.05, vin_v - 0.05, 12)
    return (_per_um(tables, INPUT_DEVICE, corner, "CGG", length_um, swing, vin_v / 2) * nmos_um
            + _per_um(tables, LOGIC_PMOS, corner, "CGG", length_um, vin_v - swing, vin_v / 2) * pmos_um)


def _drain_load(tables, corner, vin_v, length_um, nmos_um, pmos_um):
    """Drains of a logic gate on its output, the gate-drain overlap doubled since input and output move apart."""
    process = corner[0]
    junctions = (junction_capacitance(INPUT_DEVICE, process, nmos_um, 0, vin_v)
                 + junction_capacitance(LOGIC_PMOS, process, pmos_um, 0, vin_v))
    overlap = (_per_um(tables, INPUT_DEVICE, corner, "CGD", length_um, vin_v / 2, vin_v / 2) * nmos_um
               + _per_um(tables, LOGIC_PMOS, corner, "CGD", length_um, vin_v / 2, vin_v / 2) * pmos_um)
    return junctions + 2 * overlap


def _gate_delay(tables, corner, vin_v, load_f, device, width_um, length_um, stack, input_edge_s):
    """A logic gate's delay to VIN/2 and the transition time of its output.

    The step delay is the load's half swing on the drive with the input fully switched. A slow input edge
    adds half its transition time to that in quadrature.
    """
    drive = _per_um(tables, device, corner, "ID", length_um, vin_v, vin_v / 2) * width_um / stack
    step = load_f * vin_v / 2 / drive
    return math.hypot(step, input_edge_s / 2), 2 * step


def hand_delay_s(tables, sizes, process, temperature_c, vin_v, slope_v_per_s, bias_a=None):
    """Delay from VOUT falling through REF at slope_v_per_s to OUT rising through VIN/2, with IBIAS sinking bias_a.

    The phases follow one another: Y rising to the second stage's threshold while the first stage's current
    falls away with the ramp on X, Z falling to VIN/2, then the decision inverter and the two NAND gates.
    """
    bias = sizes.bias_current_a if bias_a is None else bias_a
    if not (bias > 0 and slope_v_per_s > 0 and vin_v > 0):
        raise ComparatorError("the hand delay needs a positive bias, slope and VIN")
    corner = (process, temperature_c)
    stage = stage_current_a(tables, sizes, corner, bias, vin_v / 2)
    width, length = sizes.input_width_um, sizes.input_length_um
    load_um, load_length = sizes.unit_width_um * sizes.load_units, sizes.load_length_um
    reset_um = sizes.reset_width_um
    logic, logic_length = sizes.logic_width_um, sizes.logic_length_um

    def per_um(device, quantity, length_um, vgs, vds):
        return _per_um(tables, device, corner, quantity, length_um, vgs, vds)

    # threshold of each stage
    first = tables.vgs_for_current(INPUT_DEVICE, *corner, length, stage / width, vin_v / 2)
    second = tables.vgs_for_current(INPUT_DEVICE, *corner, length, 2 * stage / width, vin_v)
    gm_id = per_um(INPUT_DEVICE, "GM_ID", length, first, vin_v / 2)

    # C1 against the gate of M1 on X
    area, offset = kit.mim_parameters("nom")
    sampling = area * (sizes.sampling_side_um + offset) ** 2
    coupling = sampling / (sampling + per_um(INPUT_DEVICE, "CGG", length, first, vin_v / 2) * width)

    # Y from M1's saturation edge to the second stage's threshold: the gate of M2, the overlaps of M1, the
    # first load and the reset switches, and their junctions
    start, end = 2 / gm_id, second
    gate = per_um(INPUT_DEVICE, "CGG", length, np.linspace(start, end, 25), vin_v) * width
    overlaps = (per_um(INPUT_DEVICE, "CGD", length, first, vin_v / 2) * width
                + per_um(LOAD_DEVICE, "CGD", load_length, vin_v / 2, vin_v / 2) * load_um
                + per_um(INPUT_DEVICE, "CGD", sizes.switch_length_um, 0, end) * reset_um
                + per_um(LOAD_DEVICE, "CGD", LVT_SWITCH_LENGTH_UM, 0, end) * reset_um)
    junctions = (junction_capacitance(INPUT_DEVICE, process, width + reset_um, start, end)
                 + junction_capacitance(LOAD_DEVICE, process, load_um + reset_um, vin_v - end, vin_v - start))
    charge = (gate + overlaps + junctions) * (end - start)

    # The ramp on X takes M1's current away as exp(-t / ramp), so the net current into Y rises from zero.
    ramp = 1 / (gm_id * coupling * slope_v_per_s)
    rising = brentq(lambda t: stage * (t - ramp * (1 - math.exp(-t / ramp))) - charge, 0,
                    1e3 * ramp + charge / stage)

    # Z to VIN/2 on twice the stage current, M2 sinking twice what the second load gives: the decision
    # inverter's gates, the overlaps of M2 and the second load, and their junctions
    inverter = _gate_load(tables, corner, vin_v, logic_length, logic / 2, logic)
    node = (inverter + per_um(INPUT_DEVICE, "CGD", length, end, vin_v / 2) * width
            + per_um(LOAD_DEVICE, "CGD", load_length, vin_v / 2, vin_v / 2) * 2 * load_um
            + junction_capacitance(INPUT_DEVICE, process, width, vin_v / 2, vin_v)
            + junction_capacitance(LOAD_DEVICE, process, 2 * load_um, 0, vin_v / 2))
    total = rising + node * vin_v / 2 / (2 * stage)
    edge = node * vin_v / (2 * stage)

    # D, SA and OUT: the decision inverter's PMOS, NA's two NMOS in series and NO's PMOS
    nand = _gate_load(tables, corner, vin_v, logic_length, logic, logic)
    for load, device, stack in (
        (nand + _drain_load(tables, corner, vin_v, logic_length, logic / 2, logic), LOGIC_PMOS, 1),
        (nand + _drain_load(tables, corner, vin_v, logic_length, logic, 2 * logic), INPUT_DEVICE, 2),
        (inverter + _drain_load(tables, corner, vin_v, logic_length, logic, 2 * logic), LOGIC_PMOS, 1),
    ):
        delay, edge = _gate_delay(tables, corner, vin_v, load, device, logic, logic_length, stack, edge)
        total += delay
    return total


def hand_resting_current_a(tables, sizes, process, temperature_c, vin_v, bias_a=None):
    """Supply current with half A armed and VOUT above REF, half B powered down, with IBIAS sinking bias_a.

    It counts the reference, the first stage of A, whose load mirrors the reference with VIN across it since M1
    holds Y near VSS, and the off current of every device that then has VIN from drain to source.
    """
    bias = sizes.bias_current_a if bias_a is None else bias_a
    if not (bias > 0 and vin_v > 0):
        raise ComparatorError("the hand current needs a positive bias and VIN")
    corner = (process, temperature_c)
    logic, logic_length = sizes.logic_width_um, sizes.logic_length_um
    off = [
        # A: the AZ inverter's NMOS, the ARM inverter's PMOS, the decision inverter's PMOS and M2
        (INPUT_DEVICE, logic / 2, logic_length), (LOGIC_PMOS, logic, logic_length),
        (LOGIC_PMOS, logic, logic_length), (INPUT_DEVICE, sizes.input_width_um, sizes.input_length_um),
        # B: the NMOS of the AZ and ARM inverters, the decision inverter's PMOS and the footer
        (INPUT_DEVICE, logic / 2, logic_length), (INPUT_DEVICE, logic / 2, logic_length),
        (LOGIC_PMOS, logic, logic_length), (INPUT_DEVICE, 4 * sizes.input_width_um, FOOTER_LENGTH_UM),
        # NA's lower NMOS, NB's stack taken as one device, NO's two PMOS and the OUTB inverter's NMOS
        (INPUT_DEVICE, logic, logic_length), (INPUT_DEVICE, logic, logic_length),
        (LOGIC_PMOS, logic, logic_length), (LOGIC_PMOS, logic, logic_length), (INPUT_DEVICE, logic / 2, logic_length),
    ]
    leakage = sum(tables.off_current_per_um(device, *corner, length, vin_v) * width for device, width, length in off)
    return bias + stage_current_a(tables, sizes, corner, bias, vin_v) + leakage
