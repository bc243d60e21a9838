import ast
import math
import operator
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq

from .. import kit
from ..devices import TableError

INPUT_DEVICE = "sky130_fd_pr__nfet_01v8"
PULL_UP_DEVICE = "sky130_fd_pr__pfet_01v8"
MIRROR_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
LOGIC_PMOS = PULL_UP_DEVICE
MIRROR_TABLE_WIDTH_UM = 5
MIRROR_LENGTH_UM = 1.0
SIZING_CORNER = ("tt", 27)
GRID_UM = 0.01
MINIMUM_WIDTH_UM = 0.42
BOUNDS = ("low", "high")
MAXIMUM_STACK = 4
FOOTER_LENGTH_UM = 0.15
LONGEST_S = 100e-9
# share of Y's swing that C3 carries onto the gate of N2
SECOND_COUPLING = 0.97
MIM_LEAST_SIDE_UM = 1.0


class ComparatorError(ValueError):
    pass


@dataclass(frozen=True)
class ComparatorSizes:
    bound: str
    stage_current_a: float
    units: int
    input_width_um: float
    input_length_um: float
    input_gm_id: float
    pull_up_width_um: float
    pull_up_length_um: float
    pull_up_gm_id: float
    starved_units: int
    sampling_side_um: float
    decoupling_units: int
    replica_width_um: float
    replica_length_um: float = MIRROR_LENGTH_UM
    replica_stack: int = 1
    target_ratio: int = 4
    mirror_width_um: float = 0.84
    mirror_length_um: float = MIRROR_LENGTH_UM
    compare_width_um: float = MINIMUM_WIDTH_UM
    compare_stack: int = 4
    coupling_side_um: float = 3.0
    decision_width_um: float = 1.26
    decision_nmos_um: float = 0.42
    switch_width_um: float = 0.42
    switch_length_um: float = 0.15
    hold_switch_length_um: float = 0.5
    second_width_um: float = 0.42
    logic_width_um: float = 0.84
    logic_length_um: float = 0.15

    @property
    def cell(self):
        return f"ct_comparator_{self.bound}"

    @property
    def pull_up_unit_um(self):
        return snap(self.pull_up_width_um / self.units)

    @property
    def bias_current_a(self):
        """The current that the IBIAS port sinks for the stage current."""
        return self.stage_current_a / self.units / self.target_ratio


def snap(width_um):
    return round(round(width_um / GRID_UM) * GRID_UM, 2)


def width_for(tables, device, length_um, gm_id, current_a, vds):
    """Width that carries current_a at the given gm/ID, from the table at the sizing corner."""
    table = tables.table(device, *SIZING_CORNER, MIRROR_TABLE_WIDTH_UM if device == MIRROR_DEVICE else None)
    vgs = table.axes["VGS"]
    ratio = table.look_up("GM_ID", length_um, vgs, vds)
    current = table.look_up("ID", length_um, vgs, vds) / table.width_um
    # the strong-inversion side of the gm/ID curve, where it falls with VGS
    peak = int(np.argmax(ratio))
    falling, density = ratio[peak:], current[peak:]
    if not falling[-1] <= gm_id <= falling[0]:
        raise ComparatorError(f"{device} at L {length_um} um reaches gm/ID {falling[-1]:.1f} to {falling[0]:.1f}, "
                              f"not {gm_id}")
    return snap(current_a / float(np.interp(-gm_id, -falling, density)))


# VrefL is sized for delay and VrefH for current.
DEFAULTS = {
    "low": dict(stage_current_a=4e-6, input_gm_id=14.0, pull_up_gm_id=12.0, starved_units=1, decoupling_units=1,
                second_width_um=0.42),
    "high": dict(stage_current_a=0.9e-6, input_gm_id=18.0, pull_up_gm_id=14.0, starved_units=1, decoupling_units=1,
                 second_width_um=0.42),
}


def coupling_side(tables, second_width_um, level_v, switch_width_um, switch_length_um, length_um, vin_v=1.8):
    """Side of C3, which carries SECOND_COUPLING of Y's swing onto the gate of N2 and its switch."""
    corner = SIZING_CORNER
    node = (_per_um(tables, INPUT_DEVICE, corner, "CGG", length_um, level_v, vin_v / 2) * second_width_um
            + (_per_um(tables, INPUT_DEVICE, corner, "CGD", switch_length_um, 0, level_v)
               + _per_um(tables, PULL_UP_DEVICE, corner, "CGD", switch_length_um, 0, vin_v - level_v))
            * switch_width_um)
    needed = node * SECOND_COUPLING / (1 - SECOND_COUPLING)
    area, offset = kit.mim_parameters("nom")
    return max(snap(math.sqrt(needed / area) - offset), MIM_LEAST_SIDE_UM)


def size(tables, bound="low", stage_current_a=None, input_gm_id=None, pull_up_gm_id=None, starved_units=None,
         decoupling_units=None, input_length_um=0.15, pull_up_length_um=0.15, replica_length_um=MIRROR_LENGTH_UM,
         sampling_f=200e-15):
    """Sizes of one bound's comparator from its stage current and gm/ID targets.

    P1 is drawn in units of at least the kit's minimum width, and the reference's replica is one of them. The
    replica's diode is a long NMOS whose gate voltage at the unit current is N1's at the stage current, at the
    sizing corner.
    """
    if bound not in DEFAULTS:
        raise ComparatorError(f"bound {bound!r} is not one of {', '.join(BOUNDS)}")
    settings = dict(DEFAULTS[bound])
    for key, value in (("stage_current_a", stage_current_a), ("input_gm_id", input_gm_id),
                       ("pull_up_gm_id", pull_up_gm_id), ("starved_units", starved_units),
                       ("decoupling_units", decoupling_units)):
        if value is not None:
            settings[key] = value
    current = settings["stage_current_a"]
    if not (0 < current < 1e-3 and sampling_f > 0 and settings["starved_units"] >= 1):
        raise ComparatorError("stage current and sampling capacitance must be positive and small")
    try:
        input_width = width_for(tables, INPUT_DEVICE, input_length_um, settings["input_gm_id"], current, 0.6)
        pull_up_width = width_for(tables, PULL_UP_DEVICE, pull_up_length_um, settings["pull_up_gm_id"], current, 0.6)
        level = tables.vgs_for_current(INPUT_DEVICE, *SIZING_CORNER, input_length_um, current / input_width, 0.6)
        density = tables.point(INPUT_DEVICE, *SIZING_CORNER, replica_length_um, level, level)["id_per_um"]
    except TableError as error:
        raise ComparatorError(str(error)) from error

    # A replica diode narrower than the minimum is drawn as a stack of minimum-width devices in series, which
    # at these lengths carries about one over the stack's count. The stack is kept to four.
    units = int(min(pull_up_width // MINIMUM_WIDTH_UM, current / (density * MINIMUM_WIDTH_UM / MAXIMUM_STACK)))
    if units < 2 or input_width < MINIMUM_WIDTH_UM:
        raise ComparatorError(f"N1 of {input_width} um and P1 of {pull_up_width} um at {current:.3g} A give fewer "
                              f"than two units of P1 or fall under the {MINIMUM_WIDTH_UM} um minimum; raise the "
                              "stage current or lower gm/ID")
    needed = current / units / density
    stack = max(1, math.ceil(MINIMUM_WIDTH_UM / needed))
    replica_width = max(snap(needed * stack), MINIMUM_WIDTH_UM)
    area, offset = kit.mim_parameters("nom")
    side = snap(math.sqrt(sampling_f / area) - offset)
    try:
        coupling = coupling_side(tables, settings["second_width_um"], level, MINIMUM_WIDTH_UM,
                                 ComparatorSizes.hold_switch_length_um, input_length_um)
    except TableError as error:
        raise ComparatorError(str(error)) from error
    return ComparatorSizes(bound, current, units, input_width, input_length_um, settings["input_gm_id"],
                           pull_up_width, pull_up_length_um, settings["pull_up_gm_id"], settings["starved_units"],
                           side, settings["decoupling_units"], replica_width, replica_length_um, stack,
                           second_width_um=settings["second_width_um"], coupling_side_um=coupling)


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
    table = tables.table(device, *corner, MIRROR_TABLE_WIDTH_UM if device == MIRROR_DEVICE else None)
    return float(np.mean(table.look_up(quantity, length_um, vgs, vds))) / table.width_um


def _gate_load(tables, corner, vin_v, length_um, nmos_um, pmos_um):
    """Gate capacitance of a logic input of the given NMOS and PMOS widths, averaged over the swing."""
    swing = np.linspace(0.05, vin_v - 0.05, 12)
    return (_per_um(tables, INPUT_DEVICE, corner, "CGG", length_um, swing, vin_v / 2) * nmos_um
            + _per_um(tables, LOGIC_PMOS, corner, "CGG", length_um, vin_v - swing, vin_v / 2) * pmos_um)


def _drain_load(tables, corner, vin_v, length_um, nmos_um, pmos_um):
    """Drains on a node that swings the whole supply, the gate-drain overlap doubled since gate and drain move apart."""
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


@dataclass(frozen=True)
class OperatingPoint:
    """A half at the end of auto-zero: its current, the level of Y and the small-signal figures of N1 and P1."""
    current_a: float
    level_v: float
    pull_up_vsg_v: float
    input_gm_s: float
    pull_up_gm_s: float
    gds_s: float
    input_coupling: float
    pull_up_coupling: float

    @property
    def gm_s(self):
        """Transconductance from VOUT to Y, through C1 onto N1 and C2 onto P1."""
        return self.input_coupling * self.input_gm_s + self.pull_up_coupling * self.pull_up_gm_s


def operating_point(tables, sizes, corner, vin_v, bias_a):
    """N1 and P1 at auto-zero, with the stage carrying the target current that the matched reference sets."""
    if not (bias_a > 0 and vin_v > 0):
        raise ComparatorError("the hand figures need a positive bias and VIN")
    current = bias_a * sizes.target_ratio * sizes.units
    level = 0.6
    for _ in range(6):
        level = tables.vgs_for_current(INPUT_DEVICE, *corner, sizes.input_length_um, current / sizes.input_width_um,
                                       level)
    vsg = tables.vgs_for_current(PULL_UP_DEVICE, *corner, sizes.pull_up_length_um, current / sizes.pull_up_width_um,
                                 vin_v - level)
    input_ = tables.point(INPUT_DEVICE, *corner, sizes.input_length_um, level, level)
    pull_up = tables.point(PULL_UP_DEVICE, *corner, sizes.pull_up_length_um, vsg, vin_v - level)
    area, offset = kit.mim_parameters("nom")
    sampling = area * (sizes.sampling_side_um + offset) ** 2
    return OperatingPoint(
        current, level, vsg,
        input_gm_s=input_["gm_id"] * current,
        pull_up_gm_s=pull_up["gm_id"] * current,
        gds_s=(input_["gds_id"] + pull_up["gds_id"]) * current,
        input_coupling=sampling / (sampling + input_["cgg_per_um"] * sizes.input_width_um),
        pull_up_coupling=sampling / (sampling + pull_up["cgg_per_um"] * sizes.pull_up_width_um))


@dataclass(frozen=True)
class SecondStage:
    """The second stage at the end of auto-zero: N2 as a diode at the current of P2, and C3's share onto its gate."""
    current_a: float
    level_v: float
    gm_s: float
    gds_s: float
    coupling: float
    gate_f: float


def second_stage(tables, sizes, corner, vin_v, point):
    """N2 carries P2's current with its gate shorted to Z, and P2 is starved_units units of P1 on VBP with VIN
    less Z across it."""
    length, second = sizes.input_length_um, sizes.second_width_um
    unit = point.current_a / sizes.units

    def pull_up(level):
        scale = (_per_um(tables, PULL_UP_DEVICE, corner, "ID", sizes.pull_up_length_um, point.pull_up_vsg_v,
                         vin_v - level)
                 / _per_um(tables, PULL_UP_DEVICE, corner, "ID", sizes.pull_up_length_um, point.pull_up_vsg_v,
                           vin_v - point.level_v))
        return sizes.starved_units * unit * scale

    level = point.level_v
    for _ in range(6):
        level = tables.vgs_for_current(INPUT_DEVICE, *corner, length, pull_up(level) / second, level)
    current = pull_up(level)
    here = tables.point(INPUT_DEVICE, *corner, length, level, level)
    source = tables.point(PULL_UP_DEVICE, *corner, sizes.pull_up_length_um, point.pull_up_vsg_v, vin_v - level)
    gate = (here["cgg_per_um"] + _per_um(tables, INPUT_DEVICE, corner, "CGD", length, level, level)) * second \
        + (_per_um(tables, INPUT_DEVICE, corner, "CGD", sizes.hold_switch_length_um, 0, level)
           + _per_um(tables, PULL_UP_DEVICE, corner, "CGD", sizes.hold_switch_length_um, 0, vin_v - level)) \
        * sizes.switch_width_um
    area, offset = kit.mim_parameters("nom")
    coupling_f = area * (sizes.coupling_side_um + offset) ** 2
    return SecondStage(current, level, here["gm_id"] * current, (here["gds_id"] + source["gds_id"]) * current,
                       coupling_f / (coupling_f + gate), gate * coupling_f / (coupling_f + gate))


def decision_threshold_v(tables, sizes, corner, vin_v):
    """Z where the OUT gate's NMOS on Z and its PMOS on Z carry the same current, each in series with an enabled
    device of its own kind, with OUT at VIN/2."""
    length = sizes.logic_length_um

    def balance(z):
        nmos = _per_um(tables, INPUT_DEVICE, corner, "ID", length, z, vin_v / 4) * sizes.decision_nmos_um
        pmos = _per_um(tables, LOGIC_PMOS, corner, "ID", length, vin_v - z, vin_v / 4) * sizes.decision_width_um
        return nmos - pmos

    return brentq(balance, 0.05, vin_v - 0.05, xtol=1e-6)


def channel_charge_c(tables, corner, device, width_um, length_um, node_v, vin_v):
    """Charge that a switch's channel holds while on, with its gate at the rail and the node at node_v: the gate
    capacitance above its off value, integrated over the gate's swing."""
    swing = np.linspace(0.0, vin_v - node_v if device == INPUT_DEVICE else node_v, 40)
    if swing[-1] <= 0:
        return 0.0
    # the tables start at 50 mV of VDS, near enough to a closed switch
    per_um = np.array([_per_um(tables, device, corner, "CGG", length_um, vgs, 0.05) for vgs in swing])
    return float(np.trapezoid(per_um - per_um[0], swing)) * width_um


def hand_trip_v(tables, sizes, process, temperature_c, vin_v, bias_a=None):
    """Where the comparator decides on a slow ramp, less REF.

    Z stood at the second stage's auto-zero level, and the OUT gate switches where Z reaches its own threshold,
    which N2 reaches once its gate has moved by that difference over the stage's gain. When auto-zero ends, the
    switch next to N2's gate leaves half its channel charge there, the NMOS's electrons against the PMOS's
    holes. C3's share and the first stage's gain refer both to VOUT. The same sign holds at both bounds, since
    VOUT moves Z the same way through both inverting stages. The drift over the ramp and the first stage's own
    injection are left out.
    """
    bias = sizes.bias_current_a if bias_a is None else bias_a
    if not (vin_v > 0):
        raise ComparatorError("the hand trip needs a positive VIN")
    corner = (process, temperature_c)
    point = operating_point(tables, sizes, corner, vin_v, bias)
    stage = second_stage(tables, sizes, corner, vin_v, point)
    area, offset = kit.mim_parameters("nom")
    node = area * (sizes.coupling_side_um + offset) ** 2 / stage.coupling
    electrons = channel_charge_c(tables, corner, INPUT_DEVICE, sizes.switch_width_um, sizes.hold_switch_length_um,
                                 stage.level_v, vin_v)
    holes = channel_charge_c(tables, corner, PULL_UP_DEVICE, sizes.switch_width_um, sizes.hold_switch_length_um,
                             stage.level_v, vin_v)
    injected = (holes - electrons) / node
    # N2's gate where it carries P2's current with Z at the OUT gate's threshold, on the devices' own curves
    threshold = decision_threshold_v(tables, sizes, corner, vin_v)
    pull_up = _per_um(tables, PULL_UP_DEVICE, corner, "ID", sizes.pull_up_length_um, point.pull_up_vsg_v,
                      vin_v - threshold) * sizes.pull_up_unit_um * sizes.starved_units
    gate = tables.vgs_for_current(INPUT_DEVICE, *corner, sizes.input_length_um, pull_up / sizes.second_width_um,
                                  threshold)
    return (stage.level_v + injected - gate) / (stage.coupling * point.gm_s / point.gds_s)


def hand_delay_s(tables, sizes, process, temperature_c, vin_v, slope_v_per_s, bias_a=None, start_v=0.025):
    """Delay from VOUT falling through REF at slope_v_per_s to OUT rising through VIN/2, with IBIAS sinking bias_a.

    VOUT ramps from start_v above REF, as in the delay bench. Y follows the linear first stage, whose
    transconductance pulls it up as the ramp moves both gates and whose output conductance pulls it back to
    its auto-zero level, from where the stage held it while VOUT lay above REF. The phases then follow one
    another: Y reaching its auto-zero level, where N2 balances P2 as it did at auto-zero, Z falling to VIN/2
    while N2's current grows with C3's share of Y, and the OUT gate.
    """
    bias = sizes.bias_current_a if bias_a is None else bias_a
    if not (slope_v_per_s > 0 and start_v > 0):
        raise ComparatorError("the hand delay needs a positive slope and start")
    corner = (process, temperature_c)
    point = operating_point(tables, sizes, corner, vin_v, bias)
    stage = second_stage(tables, sizes, corner, vin_v, point)
    length, second = sizes.input_length_um, sizes.second_width_um
    switch = sizes.switch_width_um

    def per_um(device, quantity, length_um, vgs, vds):
        return _per_um(tables, device, corner, quantity, length_um, vgs, vds)

    # Y: N2's gate through C3, the overlaps of N1 and P1 against gates that move the other way, the middle switch
    # of the T-switch, and the drains' junctions over Y's swing
    level = point.level_v
    swing = (0.05, level + 0.1)
    capacitance = (stage.gate_f
                   + 2 * per_um(INPUT_DEVICE, "CGD", length, level, level) * sizes.input_width_um
                   + 2 * per_um(PULL_UP_DEVICE, "CGD", sizes.pull_up_length_um, point.pull_up_vsg_v, vin_v - level)
                   * sizes.pull_up_width_um
                   + per_um(INPUT_DEVICE, "CGD", sizes.switch_length_um, 0, level) * switch
                   + per_um(PULL_UP_DEVICE, "CGD", sizes.switch_length_um, 0, vin_v - level) * switch
                   + junction_capacitance(INPUT_DEVICE, process, sizes.input_width_um + switch, *swing)
                   + junction_capacitance(PULL_UP_DEVICE, process, sizes.pull_up_width_um + switch,
                                          vin_v - swing[1], vin_v - swing[0]))

    # Y from rest through the ramp, t from the ramp's start and the crossing at start / slope
    tau = capacitance / point.gds_s
    gain = point.gm_s / point.gds_s
    rest = max(level - gain * start_v, 0.05)

    def y(t):
        fade = math.exp(-t / tau)
        return level + (rest - level) * fade + gain * (slope_v_per_s * (t - tau * (1 - fade)) - start_v * (1 - fade))

    crossing = start_v / slope_v_per_s
    reached = brentq(lambda t: y(t) - level, 0, crossing + 1e3 * tau + 1e-6)
    total = reached - crossing

    # Z: N2's current grows exponentially with C3's share of Y along Y's course, up to its full drive, over P2's
    growth = stage.gm_s / stage.current_a * stage.coupling
    starved = stage.current_a
    full = per_um(INPUT_DEVICE, "ID", length, vin_v, vin_v / 2) * second

    def pulled(t):
        return quad(lambda u: min(starved * math.exp(min(growth * (y(reached + u) - level), 50.0)), full) - starved,
                    0, t, limit=200)[0]

    gate = _gate_load(tables, corner, vin_v, sizes.logic_length_um, sizes.decision_nmos_um, sizes.decision_width_um)
    node = (gate + per_um(INPUT_DEVICE, "CGD", length, stage.level_v, vin_v / 2) * second
            + per_um(PULL_UP_DEVICE, "CGD", sizes.pull_up_length_um, point.pull_up_vsg_v, vin_v / 2)
            * sizes.pull_up_unit_um * sizes.starved_units
            + per_um(INPUT_DEVICE, "CGD", sizes.switch_length_um, 0, vin_v / 2) * switch
            + per_um(PULL_UP_DEVICE, "CGD", sizes.switch_length_um, 0, vin_v / 2) * switch
            + junction_capacitance(INPUT_DEVICE, process, second + switch, vin_v / 2, vin_v)
            + junction_capacitance(PULL_UP_DEVICE, process, sizes.pull_up_unit_um * sizes.starved_units + switch,
                                   0, vin_v / 2))
    charge = node * vin_v / 2
    if pulled(LONGEST_S) < charge:
        raise ComparatorError(f"N2 does not pull Z to VIN/2 within {LONGEST_S * 1e9:g} ns")
    falling = brentq(lambda t: pulled(t) - charge, 0, LONGEST_S)
    total += falling

    # OUT through the two PMOS in series of the OUT gate, loaded by its own drains and the OUTB inverter
    load = (_gate_load(tables, corner, vin_v, sizes.logic_length_um, sizes.logic_width_um / 2, sizes.logic_width_um)
            + _drain_load(tables, corner, vin_v, sizes.logic_length_um, 2 * sizes.decision_nmos_um,
                          2 * sizes.decision_width_um))
    delay, _ = _gate_delay(tables, corner, vin_v, load, LOGIC_PMOS, sizes.decision_width_um, sizes.logic_length_um,
                           2, falling)
    return total + delay


def hand_resting_current_a(tables, sizes, process, temperature_c, vin_v, bias_a=None, inside_v=0.025):
    """Supply current with half A armed and VOUT inside_v inside the bound, half B powered down.

    It counts the reference, the first stage of A, whose device on the far side of the input carries it with
    VIN across, the starved P2 where Z rests low, and the off current of every device that then has VIN from
    drain to source.
    """
    bias = sizes.bias_current_a if bias_a is None else bias_a
    corner = (process, temperature_c)
    point = operating_point(tables, sizes, corner, vin_v, bias)
    logic, logic_length = sizes.logic_width_um, sizes.logic_length_um

    # reference: IBIAS, the target and the replica, and the comparing pair at the level of Y
    target = bias * sizes.target_ratio
    pair = 2 * _per_um(tables, INPUT_DEVICE, corner, "ID", sizes.mirror_length_um, point.level_v, vin_v / 2) \
        * sizes.compare_width_um / sizes.compare_stack
    reference = bias + 2 * target + pair

    # A's first stage, held by its device on the far side of the input with Y where the linear stage puts it,
    # and the second stage
    shift = point.gm_s / point.gds_s * inside_v
    if sizes.bound == "low":
        vsg = point.pull_up_vsg_v - point.pull_up_coupling * inside_v
        rest = max(point.level_v - shift, 0.05)
        stage = tables.point(PULL_UP_DEVICE, *corner, sizes.pull_up_length_um, vsg, vin_v - rest)["id_per_um"] \
            * sizes.pull_up_width_um
        second = 0.0
    else:
        vgs = point.level_v - point.input_coupling * inside_v
        rest = min(point.level_v + shift, vin_v - 0.05)
        stage = tables.point(INPUT_DEVICE, *corner, sizes.input_length_um, vgs, rest)["id_per_um"] \
            * sizes.input_width_um
        second = tables.point(PULL_UP_DEVICE, *corner, sizes.pull_up_length_um, point.pull_up_vsg_v, vin_v)[
            "id_per_um"] * sizes.pull_up_unit_um * sizes.starved_units

    off = [
        # A's AZ inverter's NMOS and ARM inverter's PMOS, B's NMOS of both, and B's footer
        (INPUT_DEVICE, logic / 2, logic_length), (LOGIC_PMOS, logic, logic_length),
        (INPUT_DEVICE, logic / 2, logic_length), (INPUT_DEVICE, logic / 2, logic_length),
        (INPUT_DEVICE, 4 * sizes.input_width_um, FOOTER_LENGTH_UM),
        # the enable inverters, the OUT gate's PMOS on ZA and the OUTB inverter
        (LOGIC_PMOS, logic, logic_length), (INPUT_DEVICE, logic / 2, logic_length),
        (LOGIC_PMOS, sizes.decision_width_um, logic_length), (INPUT_DEVICE, logic / 2, logic_length),
    ]
    leakage = sum(tables.off_current_per_um(device, *corner, length, vin_v) * width for device, width, length in off)
    return reference + stage + second + leakage
