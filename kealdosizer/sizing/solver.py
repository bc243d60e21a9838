import csv
import io
import json
import math
import os
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from scipy.optimize import brentq, minimize_scalar

from .. import coupling
from ..characterise import CharacteriseError, measured
from ..devices import TableError, Tables
from . import biases, loop
from .study import CAPACITOR_CORNERS, MIM_UNIT_SIDE_UM, STEP_START_S, map_jobs, mim_farad, point_name, step_edges

# the coarse law that the coarse-law study chose (Feasibility of dldo10m, section "Chosen law")
CHOSEN_LAW = dict(law="slope_regulated", regulation_band_v_per_s=0.5e6, turn_off_delay_s=0.1e-9,
                  small_current_a=50e-6, small_subvt_current_a=5e-6, rail_current_a=10e-6,
                  clamp_current_a=20e-6, hold_capacitance_f=2e-12, clock_hz=10e6)

FINGER_UM = 10.0
BLEEDER_LENGTH_UM = 0.5
BLEEDER_STEP_UM = 0.5
# Wiring allowance from the first-cut power stage's extraction (64 fingers). G to VOUT helps the coupling, so it
# is held at the first cut's 971 fF; an extraction of 118 fingers gave 1,224 fF. G to other nets hurts it and is
# scaled per finger.
WIRING_OUTPUT_F = 0.971e-12
WIRING_REST_PER_FINGER_F = 0.041e-12 / 64
# the coupling bench read up to 0.0003 below the coupling assertion on the same extraction (64 and 118 fingers)
COUPLING_ALLOWANCE = 0.002
GATE_HEADROOM_V = 0.3
BLEEDER_GATE_MAX_V = 1.2
MARGIN = 0.10
WIDTH_STEPS = 12
DROOP_WINDOW_S = 200e-9
MOST_FINGERS = 400
# the fine packet with which the coarse-law study ran the loop, used as the largest
LARGEST_PACKET_C = 0.1e-12
MOST_UNITS = 64
# Each bound's comparator delays are scaled over this sweep with the other bound's held at the measured ones, and
# each row takes the worst figure of the sweep (Sizing, section "Delay sweep").
DELAY_SCALES = (0.8, 0.9, 1.0, 1.1, 1.25)


# partial steps as fractions of the full load, as 1 to 2, 5 to 10 and 0.1 to 1 mA are of 10 mA
PARTIAL_STEPS = (("tenth_to_fifth", 0.1, 0.2), ("half_to_full", 0.5, 1.0))

ROWS = ("droop", "opposite_margin", "recovery", "event_count", "coupling", "ripple", "gate_voltage", "quiescent",
        "leakage_onto_g")
# rows that the solver cannot judge yet, with the reason
NOT_EVALUATED = {
    "leakage_onto_g": "the coarse pump's off devices are not drawn yet, so their leakage onto G is not known",
}


class SolverError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    value: float
    limit: float
    kind: str
    point: str
    evaluated: bool = True
    note: str = ""

    @property
    def margin(self):
        if not self.evaluated:
            return None
        if self.kind == "max":
            return (self.limit - self.value) / abs(self.limit) if self.limit else -self.value
        return (self.value - self.limit) / abs(self.limit) if self.limit else self.value

    @property
    def met(self):
        return self.evaluated and self.margin is not None and self.margin >= 0


@dataclass
class Result:
    sizes: dict
    rows: list
    prediction: list
    seconds: float = 0.0
    evaluations: int = 0
    unmet: list = field(default_factory=list)
    refused: list = field(default_factory=list)


def valid_units(most=MOST_UNITS):
    """Unit counts that fill a C_C array of at least two columns and at most 2:1."""
    found = set()
    for columns in range(2, most + 1):
        for rows in range(max(1, math.ceil(columns / 2)), 2 * columns + 1):
            if rows * columns <= most:
                found.add(rows * columns)
    return sorted(found)


def delay_settings():
    """(VrefL scale, VrefH scale) of every run of the sweep, the measured delays first."""
    others = [scale for scale in DELAY_SCALES if scale != 1.0]
    return ((1.0, 1.0),) + tuple((scale, 1.0) for scale in others) + tuple((1.0, scale) for scale in others)


def scaled(control, low, high):
    """Control settings with each bound's comparator delays, both leaving and coming back, scaled."""
    def pairs(name, factor):
        return tuple((slope, delay * factor) for slope, delay in control[name])
    return dict(control, comparator_delay_s=control["comparator_delay_s"] * low,
                comparator_delays=pairs("comparator_delays", low), return_delays=pairs("return_delays", low),
                high_comparator_delay_s=control["high_comparator_delay_s"] * high,
                high_comparator_delays=pairs("high_comparator_delays", high),
                high_return_delays=pairs("high_return_delays", high))


def scales_text(scales):
    low, high = scales
    if low != 1.0:
        return f"VrefL delays x{low:g}"
    if high != 1.0:
        return f"VrefH delays x{high:g}"
    return "measured delays"


def stage_for(point, fingers, units, length_um, load_capacitance_f):
    process, temperature, vin = point
    return loop.Stage(process, temperature, vin, m1_width_um=fingers * FINGER_UM, m1_finger_um=FINGER_UM,
                      m1_length_um=length_um, mim_f=mim_farad(units, process),
                      wiring_output_f=WIRING_OUTPUT_F,
                      wiring_rest_f=WIRING_REST_PER_FINGER_F * fingers, load_capacitance_f=load_capacitance_f)


# closed-form rows from the tables

def gate_voltage(tables, point, fingers, length_um, load_a, vout_v):
    process, temperature, vin = point
    current = load_a / (fingers * FINGER_UM)
    vgs = tables.vgs_for_current(loop.POWER_DEVICE, process, temperature, length_um, current, vin - vout_v,
                                 width_um=FINGER_UM)
    return vin - vgs


def least_fingers_for_headroom(tables, points, length_um, load_a, vout_v):
    """Fewest fingers that hold G at least GATE_HEADROOM_V above VSS at the load at every point given, else the most."""
    for fingers in range(1, MOST_FINGERS + 1):
        # with too few fingers the current per finger lies beyond the tables
        try:
            if min(gate_voltage(tables, point, fingers, length_um, load_a, vout_v) for point in points) >= \
                    GATE_HEADROOM_V:
                return fingers
        except TableError:
            continue
    return MOST_FINGERS


def coupling_points(tables, fingers, units, length_um, points, loads, vout_v):
    extracted = coupling.Extracted(
        (coupling.Finger(FINGER_UM, length_um, fingers),),
        (("G", "VOUT", MIM_UNIT_SIDE_UM, MIM_UNIT_SIDE_UM, units),),
        {frozenset(("G", "VOUT")): WIRING_OUTPUT_F,
         frozenset(("G", "VIN")): WIRING_REST_PER_FINGER_F * fingers}, "solver")
    found = []
    for point in points:
        process, temperature, vin = point
        for load in loads:
            figures = coupling.assertion(tables, extracted, process, temperature, CAPACITOR_CORNERS[process], vin,
                                         load, vout_v)
            found.append((figures["efficiency"], point, load))
    return min(found, key=lambda entry: entry[0])


def least_units(tables, fingers, length_um, points, loads, vout_v, minimum):
    for units in valid_units():
        if coupling_points(tables, fingers, units, length_um, points, loads, vout_v)[0] >= minimum:
            return units
    raise SolverError(f"no C_C of up to {MOST_UNITS} units holds a coupling efficiency of {minimum:g} with "
                      f"{fingers} fingers")


def packet_step(model, load_a):
    """VOUT step of one fine packet per coulomb, at the operating point of the load."""
    gate, _ = model.operating_point(load_a)
    coupled, rest = model.capacitances(gate, model.control.vref_v)
    load_cap = model.stage.load_capacitance_f
    return coupled / ((coupled + rest) * (coupled + load_cap) - coupled ** 2)


def bleeder_width(tables, points, fingers, units, length_um, spec, control):
    """Fewest 0.5 um of bleeder that sink M1's leakage beyond the least load with B at BLEEDER_GATE_MAX_V."""
    vout = spec.output.vout_v
    need = []
    for point in points:
        model = loop.Loop(tables, stage_for(point, fingers, units, length_um, spec.output.load_capacitance_f),
                          loop.Control(**control))
        excess = model.m1_current(point[2], vout) - spec.load.min_a
        if excess > 0:
            need.append((excess, point))
    if not need:
        return BLEEDER_STEP_UM
    for steps in range(1, 400):
        width = steps * BLEEDER_STEP_UM
        if all(loop.DeviceModel(tables.table(loop.BLEEDER_DEVICE, point[0], point[1]), BLEEDER_LENGTH_UM, width)
               .current(BLEEDER_GATE_MAX_V, vout) >= 1.1 * excess for excess, point in need):
            return width
    raise SolverError("no bleeder of up to 200 um sinks M1's leakage")


# loop-model runs, one process each

_tables = None


def _run(job):
    global _tables
    folder, point, fingers, units, length_um, load_capacitance_f, control, steps, scales = job
    if _tables is None:
        _tables = Tables(folder)
    result = {"point": list(point), "scales": list(scales)}
    control = scaled(control, *scales)
    try:
        model = loop.Loop(_tables, stage_for(point, fingers, units, length_um, load_capacitance_f),
                          loop.Control(**control))
        figures = {}
        for name, low, high in steps:
            # the droop search judges the rise alone, in a shorter window than the study's
            if name == "droop":
                trace = model.simulate(loop.Load.step(low, high, STEP_START_S), STEP_START_S + DROOP_WINDOW_S)
                rise = loop.step_figures(trace, model.control, STEP_START_S, STEP_START_S + DROOP_WINDOW_S)
                figures[name] = {"rise": {"droop_v": rise.droop_v}}
            else:
                rise, fall = step_edges(model, low, high)
                figures[name] = {"rise": rise, "fall": fall}
        result["figures"] = figures
    except loop.LoopError as error:
        result["error"] = str(error)
    return result


def coverage(spec, tables, comparator_table, spec_path="SPEC"):
    """Refuse, naming the spec key, a corner point that the device tables or the CT comparator table do not hold."""
    from ..characterise import missing_points, read_table

    plan = tables.plan
    for index, process in enumerate(spec.corners.process):
        if process not in plan.corners:
            raise SolverError(f"corners.process[{index}]: {process} has no device tables; they hold "
                              f"{', '.join(plan.corners)}")
    for index, temperature in enumerate(spec.corners.temperature_c):
        if not any(math.isclose(temperature, swept) for swept in plan.temperatures_c):
            raise SolverError(f"corners.temperature_c[{index}]: {temperature:g} C has no device tables; they hold "
                              f"{', '.join(f'{value:g}' for value in plan.temperatures_c)} C")
    highest = max(plan.vds_v)
    if spec.supply.vin_max_v > highest:
        raise SolverError(f"supply.vin_max_v: {spec.supply.vin_max_v:g} V lies above the {highest:g} V to which the "
                          f"device tables of the 1.8 V devices reach")

    points = [(point.process, point.temperature_c, point.vin_v) for point in spec.corner_points]
    missing = missing_points(points, comparator_table)
    if missing:
        held = read_table(comparator_table)[1]["points"]
        inputs = sorted({vin for _, _, vin in missing})
        keys = [key for key, vin in (("supply.vin_min_v", spec.supply.vin_min_v),
                                     ("supply.vin_max_v", spec.supply.vin_max_v))
                if vin in inputs and vin not in {point["vin_v"] for point in held}]
        if not keys:
            temperatures = {point["temperature_c"] for point in held}
            keys = ["corners.temperature_c" if any(temperature not in temperatures for _, temperature, _ in missing)
                    else "corners.process"]
        key = " and ".join(dict.fromkeys(keys))
        where = " and ".join(
            f"VIN {vin:g} V at " + ", ".join(f"{process} {temperature:g} C" for process, temperature, at in missing
                                             if at == vin) for vin in inputs)
        raise SolverError(f"{key}: {comparator_table} holds no CT comparator delay at {len(missing)} of the spec's "
                          f"corner points ({where}); measure them with `kealdosizer characterise --spec {spec_path}`")


class Solver:
    def __init__(self, spec, tables_folder, comparator_table, workers=None, spec_path="SPEC"):
        self.spec = spec
        self.folder = Path(tables_folder)
        self.tables = Tables(self.folder)
        self.comparator_table = Path(comparator_table)
        coverage(spec, self.tables, self.comparator_table, spec_path)
        try:
            self.biases = biases.choose(self.comparator_table, [(point.process, point.temperature_c, point.vin_v)
                                                                for point in spec.corner_points], spec.quiescent.max_a)
        except (biases.BiasError, CharacteriseError) as error:
            raise SolverError(str(error)) from error
        self.workers = workers or os.cpu_count() or 1
        self.points = [(point.process, point.temperature_c, point.vin_v) for point in spec.corner_points]
        self.length = max(spec.power_device.length_min_um, 0.35)
        self.headroom_points = [point for point in self.points
                                if point[0] == "ss" and point[2] == spec.supply.vin_min_v] or self.points
        self.evaluations = 0
        self.droops = {}

    def control(self, point, **extra):
        measured = loop.measured_control(*point, table=self.comparator_table, low_bias_a=self.biases.low_a,
                                         high_bias_a=self.biases.high_a)
        settings = dict(CHOSEN_LAW, large_current_a=self.spec.load.max_a, **extra)
        return dict(settings, comparator_delay_s=measured.comparator_delay_s,
                    comparator_delays=measured.comparator_delays,
                    high_comparator_delay_s=measured.high_comparator_delay_s,
                    high_comparator_delays=measured.high_comparator_delays, return_delays=measured.return_delays,
                    high_return_delays=measured.high_return_delays, low_trip_v=measured.low_trip_v,
                    high_trip_v=measured.high_trip_v)

    def map(self, jobs):
        return map_jobs(_run, jobs, self.workers)

    def units_for(self, fingers):
        spec = self.spec
        loads = sorted({spec.load_step.low_a, spec.load.max_a})
        return least_units(self.tables, fingers, self.length, self.points, loads, spec.output.vout_v,
                           spec.coupling.efficiency_min + COUPLING_ALLOWANCE)

    def droop(self, fingers, points=None):
        """Worst droop of the full load step over the given points, every point unless given, and its point."""
        points = tuple(points or self.points)
        key = (fingers, points)
        if key in self.droops:
            return self.droops[key]
        units = self.units_for(fingers)
        extra = dict(bleeder_width_um=bleeder_width(self.tables, self.points, fingers, units, self.length,
                                                           self.spec, CHOSEN_LAW),
                     bleeder_length_um=BLEEDER_LENGTH_UM, fine_packet_c=LARGEST_PACKET_C)
        # the droop grows with the VrefL delay, so the search runs at the slowest of the sweep
        step = (("droop", self.spec.load_step.low_a, self.spec.load_step.high_a),)
        jobs = [(str(self.folder), point, fingers, units, self.length, self.spec.output.load_capacitance_f,
                 self.control(point, **extra), step, (max(DELAY_SCALES), 1.0)) for point in points]
        results = self.map(jobs)
        self.evaluations += 1
        failed = [result for result in results if "error" in result]
        if failed:
            found = (math.inf, point_name(failed[0]["point"]))
        else:
            worst = max(results, key=lambda result: result["figures"]["droop"]["rise"]["droop_v"])
            found = (worst["figures"]["droop"]["rise"]["droop_v"], point_name(worst["point"]))
        self.droops[key] = found
        return found

    def choose_fingers(self, least):
        """Fewest fingers that meet the droop row with margin, else without it, else the fingers of the least droop.

        The search runs at the point where the least width droops most, and the fingers it finds, with one fewer,
        are then judged at every point. Where that point no longer binds there, or the choice does not hold, the
        search runs again at every point.
        """
        first = self.droop(least)
        screen = [point for point in self.points if point_name(point) == first[1]]
        if screen and math.isfinite(first[0]):
            fingers, goal = self.search(least, lambda width: self.droop(width, screen))
            if goal is not None and self.holds(fingers, least, goal, first[1]):
                return fingers
        return self.search(least, self.droop)[0]

    def holds(self, fingers, least, goal, binding):
        """Whether the fingers meet the goal at every point, where the screened point binds, and one fewer does not."""
        droop, point = self.droop(fingers)
        if droop > goal or point != binding:
            return False
        if fingers == least:
            return True
        fewer, point = self.droop(fingers - 1)
        return fewer > goal and point == binding

    def search(self, least, droop):
        """Fingers and the goal that they meet, or the fingers of the least droop and no goal."""
        spec = self.spec
        goals = (spec.load_step.droop_max_v * (1 - MARGIN), spec.load_step.droop_max_v)
        if droop(least)[0] <= goals[0]:
            return least, goals[0]
        seen = {least: droop(least)[0]}

        def at(value):
            fingers = int(round(value))
            seen[fingers] = droop(fingers)[0]
            return seen[fingers]

        minimize_scalar(at, bounds=(least, max(3 * least, least + 8)), method="bounded",
                        options={"xatol": 1.0, "maxiter": WIDTH_STEPS})
        best = min(seen, key=lambda fingers: (seen[fingers], fingers))
        for goal in goals:
            if seen[best] > goal:
                continue
            if droop(least)[0] <= goal:
                return least, goal
            edge = brentq(lambda value: at(value) - goal, least, best, xtol=1.0, maxiter=WIDTH_STEPS)
            fingers = int(math.ceil(edge))
            while droop(fingers)[0] > goal and fingers < best:
                fingers += 1
            return fingers, goal
        return best, None

    def solve(self, accept=()):
        started = time.monotonic()
        spec = self.spec
        vout = spec.output.vout_v
        unknown = sorted(set(accept) - set(ROWS))
        if unknown:
            raise SolverError(f"no row named {', '.join(unknown)}; the rows are {', '.join(ROWS)}")
        never = unjudged(accept)
        if never:
            raise SolverError(f"{', '.join(never)} cannot be judged yet ({NOT_EVALUATED[never[0]]}), so the sizes "
                              f"can only be written with {'it' if len(never) == 1 else 'them'} accepted as unmet")

        # gate headroom at the full load, ss and the lowest VIN
        least = least_fingers_for_headroom(self.tables, self.headroom_points, self.length, spec.load.max_a, vout)
        fingers = self.choose_fingers(least)
        units = self.units_for(fingers)
        bleeder = bleeder_width(self.tables, self.points, fingers, units, self.length, spec, CHOSEN_LAW)

        # fine packet from the ripple rows
        loads = sorted(set(spec.ripple.at_load_a) | {spec.load.min_a})
        steps = []
        for point in self.points:
            model = loop.Loop(self.tables, stage_for(point, fingers, units, self.length,
                                                     spec.output.load_capacitance_f),
                              loop.Control(**dict(CHOSEN_LAW, bleeder_width_um=bleeder)))
            for load in loads:
                steps.append((packet_step(model, load), point, load))
        largest_step = max(steps, key=lambda entry: entry[0])
        packet = min((1 - MARGIN) * spec.ripple.max_v / (2 * largest_step[0]), LARGEST_PACKET_C)

        # the whole evaluation at the chosen sizes
        extra = {"bleeder_width_um": bleeder, "bleeder_length_um": BLEEDER_LENGTH_UM, "fine_packet_c": packet}
        jobs = [(str(self.folder), point, fingers, units, self.length, spec.output.load_capacitance_f,
                 self.control(point, **extra), (run,), scales)
                for point in self.points for scales in delay_settings() for run in steps_of(spec)]
        results = self.map(jobs)
        self.evaluations += 1
        rows, prediction = self.rows(results, fingers, units, packet, largest_step)
        sizes = {
            "power_stage": {"m1_length_um": self.length, "m1_width_um": fingers * FINGER_UM,
                            "cc_farad": units * mim_farad(1, "tt")},
            "m1_fingers": fingers,
            "m1_finger_um": FINGER_UM,
            "mim_units": units,
            "control": dict(CHOSEN_LAW, large_current_a=spec.load.max_a, fine_packet_c=packet,
                            bleeder_width_um=bleeder, bleeder_length_um=BLEEDER_LENGTH_UM),
            "comparators": {
                "low": {"bias_a": self.biases.low_a, "cycle_current_a": self.biases.low_current_a,
                        "worst_falling_delay_s": self.biases.low_delay_s,
                        "worst_point": point_name(self.biases.low_delay_point)},
                "high": {"bias_a": self.biases.high_a, "cycle_current_a": self.biases.high_current_a},
            },
        }
        unmet = [row.name for row in rows if not row.met]
        return Result(sizes, rows, prediction, time.monotonic() - started, self.evaluations, unmet,
                      [name for name in unmet if name not in accept])

    def rows(self, results, fingers, units, packet, largest_step):
        spec = self.spec
        rows, prediction = model_rows(results, spec, lambda point: comparator_figures(
            self.comparator_table, self.biases.low_a, self.biases.high_a, point))
        loads = sorted({spec.load_step.low_a, spec.load.max_a})
        efficiency, point, load = coupling_points(self.tables, fingers, units, self.length, self.points, loads,
                                                  spec.output.vout_v)
        rows.append(Row("coupling", efficiency, spec.coupling.efficiency_min, "min",
                        f"{point_name(point)}, {load * 1e3:g} mA"))
        step, point, load = largest_step
        rows.append(Row("ripple", 2 * packet * step, spec.ripple.max_v, "max",
                        f"{point_name(point)}, {load * 1e6:g} uA"))
        gate, point = min((gate_voltage(self.tables, point, fingers, self.length, spec.load.max_a,
                                        spec.output.vout_v), point) for point in self.headroom_points)
        rows.append(Row("gate_voltage", gate, GATE_HEADROOM_V, "min", f"{point_name(point)}, {spec.load.max_a * 1e3:g} mA"))
        rows.append(Row("quiescent", self.biases.quiescent_a, spec.quiescent.max_a, "max",
                        f"{point_name(self.biases.quiescent_point)}, over an interleave period"))
        rows.append(Row("leakage_onto_g", math.nan, 0.3 * packet * CHOSEN_LAW["clock_hz"], "max", "ff_hot", False,
                        NOT_EVALUATED["leakage_onto_g"]))
        return rows, prediction


def steps_of(spec):
    """The full step and the partial steps that the rows judge, as (name, low load, high load)."""
    high = spec.load_step.high_a
    return [("full", spec.load_step.low_a, high)] + [(name, low * high, top * high) for name, low, top in
                                                    PARTIAL_STEPS] + [("low_to_tenth", spec.load_step.low_a, 0.1 * high)]


def judge(spec, sizes, tables_folder, comparator_table, workers=1):
    """The loop model's rows and prediction sheet of sizes that kealdosizer size wrote, at another specification's
    corner points and with its load steps, over the delay sweep."""
    points = [(point.process, point.temperature_c, point.vin_v) for point in spec.corner_points]
    biases_of = {f"{bound}_bias_a": sizes["comparators"][bound]["bias_a"] for bound in ("low", "high")}
    jobs = []
    for point in points:
        control = asdict(loop.measured_control(*point, table=comparator_table, **biases_of, **sizes["control"]))
        jobs += [(str(tables_folder), point, sizes["m1_fingers"], sizes["mim_units"],
                  sizes["power_stage"]["m1_length_um"], spec.output.load_capacitance_f, control, (run,), scales)
                 for scales in delay_settings() for run in steps_of(spec)]
    results = map_jobs(_run, jobs, workers)
    return model_rows(results, spec, lambda point: comparator_figures(
        comparator_table, biases_of["low_bias_a"], biases_of["high_bias_a"], point))


def unjudged(accept):
    """Rows that the solver cannot judge yet and that are not accepted as unmet."""
    return [name for name in ROWS if name in NOT_EVALUATED and name not in accept]


def model_rows(results, spec, comparators):
    """The droop, opposite-bound margin, recovery and event-count rows, each the worst of the delay sweep at its
    worst point, and the prediction sheet.

    results holds one entry for each point, delay setting and step. The sheet gives each point's figures at the
    measured delays beside the worst of the sweep.
    """
    if not results:
        raise SolverError("no model results to judge")
    garbled = [result for result in results if not ({"point", "scales"} <= set(result) and
                                                    ("error" in result or "figures" in result))]
    if garbled:
        raise SolverError(f"a model result lacks its point, delay scales or figures: {garbled[0]}")
    failed = [result for result in results if "error" in result]
    if failed:
        where = f"{point_name(failed[0]['point'])}, {scales_text(failed[0]['scales'])}"
        note = f"a model run failed: {failed[0]['error']}"
        return [Row(name, math.nan, limit, kind, where, False, note) for name, limit, kind in (
            ("droop", spec.load_step.droop_max_v, "max"), ("opposite_margin", 0.0, "min"),
            ("recovery", spec.load_step.recovery_max_s, "max"), ("event_count", 0, "max"))], []

    points = {}
    for result in results:
        edges = points.setdefault(tuple(result["point"]), {})
        for step, figures in result["figures"].items():
            for edge in ("rise", "fall"):
                edges.setdefault((step, edge), []).append((tuple(result["scales"]), figures[edge]))
    missing = [point_name(point) for point, edges in points.items()
               if not all(any(scales == (1.0, 1.0) for scales, _ in edges.get(("full", edge), ()))
                          for edge in ("rise", "fall"))]
    if missing:
        raise SolverError(f"no run of the full step at the measured delays at {', '.join(missing)}")

    prediction, droops, margins, recoveries, changes = [], [], [], [], []
    for point, edges in points.items():
        name = point_name(point)
        every = [(step, edge, scales, figures) for (step, edge), runs in edges.items() for scales, figures in runs]
        nominal = [entry for entry in every if entry[2] == (1.0, 1.0)]
        full = {edge: figures for step, edge, scales, figures in nominal if step == "full"}
        droop = max((entry for entry in every if entry[:2] == ("full", "rise")), key=lambda entry: entry[3]["droop_v"])
        margin = min(every, key=lambda entry: entry[3]["opposite_margin_v"])
        longest = max(every, key=lambda entry: entry[3]["recovery_s"])
        droops.append((droop[3]["droop_v"], f"{name}, {scales_text(droop[2])}"))
        margins.append((margin[3]["opposite_margin_v"], f"{name}, {margin[0]} {margin[1]}, {scales_text(margin[2])}"))
        recoveries.append((longest[3]["recovery_s"], f"{name}, {longest[0]} {longest[1]}, {scales_text(longest[2])}"))
        changed = []
        for (step, edge), runs in edges.items():
            counts = sorted({figures["coarse_events"] for _, figures in runs})
            if len(counts) > 1:
                changed.append(f"{name}, {step} {edge}, {counts[0]} to {counts[-1]} coarse events")
        changes += changed
        nominal_margin = min(figures["opposite_margin_v"] for _, _, _, figures in nominal)
        nominal_recovery = max(figures["recovery_s"] for _, _, _, figures in nominal)
        here = [row for row, missed in (
            ("droop", droop[3]["droop_v"] > spec.load_step.droop_max_v),
            ("opposite_margin", margin[3]["opposite_margin_v"] < 0),
            ("recovery", longest[3]["recovery_s"] > spec.load_step.recovery_max_s),
            ("event_count", bool(changed))) if missed]
        prediction.append({
            "point": name,
            "droop_mv": round(full["rise"]["droop_v"] * 1e3, 2),
            "recovery_ns": _rounded(max(full["rise"]["recovery_s"], full["fall"]["recovery_s"]) * 1e9, 1),
            "rise_after_fall_mv": round(full["fall"]["droop_v"] * 1e3, 2),
            "least_opposite_margin_mv": round(nominal_margin * 1e3, 2),
            "longest_recovery_ns": _rounded(nominal_recovery * 1e9, 1),
            "sweep_droop_mv": round(droop[3]["droop_v"] * 1e3, 2),
            "sweep_least_opposite_margin_mv": round(margin[3]["opposite_margin_v"] * 1e3, 2),
            "sweep_longest_recovery_ns": _rounded(longest[3]["recovery_s"] * 1e9, 1),
            "edges_changing_event_count": len(changed),
            **comparators(list(point)),
            "unmet_rows": " ".join(here),
        })
    droop = max(droops, key=lambda entry: entry[0])
    margin = min(margins, key=lambda entry: entry[0])
    recovery = max(recoveries, key=lambda entry: entry[0])
    return [Row("droop", droop[0], spec.load_step.droop_max_v, "max", droop[1]),
            Row("opposite_margin", margin[0], 0.0, "min", margin[1]),
            Row("recovery", recovery[0], spec.load_step.recovery_max_s, "max", recovery[1]),
            Row("event_count", len(changes), 0, "max", changes[0] if changes else "every edge")], prediction


def _rounded(value, digits):
    return value if math.isinf(value) else round(value, digits)


def comparator_figures(table, low_bias_a, high_bias_a, point):
    """Each bound's delay at 20 mV/ns and current at a point, and the quiescent current there (biases.pair_current)."""
    figures, total = {}, biases.UNDRAWN_QUIESCENT_A
    for bound, bias in (("low", low_bias_a), ("high", high_bias_a)):
        here = measured(*point, biases.DECISION_SLOPE_V_PER_S, table, bound, bias)
        current = biases.pair_current(table, bound, bias, point)
        figures[f"{bound}_delay_ns"] = round(here.delay_s * 1e9, 3)
        figures[f"{bound}_current_ua"] = round(current * 1e6, 3)
        total += current
    figures["quiescent_ua"] = round(total * 1e6, 3)
    return figures


# files

def write(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = dict(result.sizes, rows=[dict(asdict(row), margin=row.margin, met=row.met) for row in result.rows])
    text = json.dumps(sizes, indent=1).replace("-Infinity", '"-inf"').replace("Infinity", '"inf"').replace("NaN", "null")
    (folder / "sizes.json").write_text(text + "\n")
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=list(result.prediction[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(result.prediction)
    (folder / "prediction.csv").write_text(out.getvalue())
    (folder / RESULTS).write_text(results_page(result, folder.name))


RESULTS = "sizing_results.md"
UNITS = {"droop": (1e3, "mV"), "opposite_margin": (1e3, "mV"), "recovery": (1e9, "ns"), "quiescent": (1e6, "uA"),
         "ripple": (1e3, "mV"), "gate_voltage": (1.0, "V"), "coupling": (1.0, ""), "event_count": (1, "edges"),
         "leakage_onto_g": (1e6, "uA")}


def figures(row):
    """A row's value and limit as text, in the row's unit."""
    scale, unit = UNITS.get(row.name, (1.0, ""))
    suffix = f" {unit}" if unit else ""
    if not row.evaluated:
        value = "not evaluated"
    elif math.isinf(row.value):
        value = "never"
    else:
        value = f"{row.value * scale:.4g}{suffix}"
    return value, f"{'at most' if row.kind == 'max' else 'at least'} {row.limit * scale:.4g}{suffix}"


def row_line(row):
    if not row.evaluated:
        return f"{row.name}: not evaluated, {row.note}; unmet"
    value, limit = figures(row)
    margin = f", margin {row.margin:+.1%}" if row.limit and math.isfinite(row.margin) else ""
    return f"{row.name}: {value} at {row.point} ({limit}{margin}); {'met' if row.met else 'unmet'}"


def results_page(result, design):
    """The sizes, rows and prediction sheet of one sizing as a page, with nothing that depends on the machine."""
    sizes, spec = result.sizes, result.sizes.get("spec", {})
    own = spec.get("path") in (None, f"specs/{design}.yaml")
    command = f"kealdosizer size {design}" + ("" if own else f" --spec {spec['path']}")
    if result.unmet:
        command += " --accept-unmet " + " ".join(result.unmet)
    comparators = sizes["comparators"]
    lines = [f"<!-- Generated by `{command}` (kealdosizer.sizing.solver); `make results` copies it here; "
             "do not edit. -->", "",
             f"# Sizing results of {design}", "",
             f"These are the figures of `{command}`, {result.evaluations} loop-model evaluations on the committed "
             "tables. Any count of jobs gives the same figures.", "",
             "## Sizes", "",
             "| Size | Value |", "|---|---|",
             f"| M1 | {sizes['m1_fingers']} fingers of {sizes['m1_finger_um']:g} um, "
             f"{sizes['power_stage']['m1_width_um']:,.0f} um at L {sizes['power_stage']['m1_length_um']:g} um |",
             f"| C_C | {sizes['mim_units']} units, {sizes['power_stage']['cc_farad'] * 1e12:.2f} pF nominal |",
             f"| large branch | {sizes['control']['large_current_a'] * 1e3:g} mA |",
             f"| fine packet | {sizes['control']['fine_packet_c'] * 1e12:.3g} pC |",
             f"| bleeder | {sizes['control']['bleeder_width_um']:g} um at L {sizes['control']['bleeder_length_um']:g} "
             "um |",
             f"| VrefL bias | {comparators['low']['bias_a'] * 1e9:.4g} nA, worst falling decision "
             f"{comparators['low']['worst_falling_delay_s'] * 1e9:.3f} ns at {comparators['low']['worst_point']}, "
             f"{comparators['low']['cycle_current_a'] * 1e6:.2f} uA over a period |",
             f"| VrefH bias | {comparators['high']['bias_a'] * 1e9:.4g} nA, "
             f"{comparators['high']['cycle_current_a'] * 1e6:.2f} uA over a period |", "",
             "## Rows", "",
             "| Row | Value | Limit | Point | Met |", "|---|---|---|---|---|"]
    for row in result.rows:
        value, limit = figures(row)
        lines.append(f"| `{row.name}` | {value} | {limit} | {row.point} | {'yes' if row.met else 'no'} |")
    lines += ["", "## Points", "", "The prediction sheet, `build/" + design + "/prediction.csv`, "
              "with its columns as Sizing, section \"Files\" gives them.", ""]
    names = list(result.prediction[0])
    lines += ["| " + " | ".join(f"`{name}`" for name in names) + " |", "|" + "---|" * len(names)]
    for entry in result.prediction:
        lines.append("| " + " | ".join("never" if isinstance(entry[name], float) and math.isinf(entry[name])
                                         else str(entry[name]) for name in names) + " |")
    return "\n".join(lines) + "\n"
