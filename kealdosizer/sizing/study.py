import json
import math
import os
import time
from dataclasses import asdict, dataclass, field, replace
from multiprocessing import Pool
from pathlib import Path

from .. import kit
from ..devices import Tables
from . import biases, kernel, loop

# load steps of the study, each up at STEP_START_S and back one window later
STEPS = (
    ("0.1_to_10", 0.1e-3, 10e-3),
    ("1_to_2", 1e-3, 2e-3),
    ("5_to_10", 5e-3, 10e-3),
    ("0.1_to_1", 0.1e-3, 1e-3),
)
STEP_START_S = 20e-9
WINDOW_S = 1e-6
REVERSAL_V = 2e-3

# MIM corner that goes with each MOS corner, as in the locked verification table
CAPACITOR_CORNERS = {"tt": "nom", "ss": "high", "ff": "low"}
MIM_UNIT_SIDE_UM = 25.0

# The control that every case starts from. The fine loop and the bleeder are on so that the hot corners have an
# operating point at 0.1 mA, where M1 leaks more than the load at ff, 125 C.
BASE_CONTROL = dict(
    small_current_a=50e-6,
    small_subvt_current_a=5e-6,
    fine_packet_c=0.1e-12,
    clock_hz=10e6,
    bleeder_width_um=4.0,
    bleeder_length_um=0.5,
    hold_capacitance_f=2e-12,
    clamp_current_a=20e-6,
    rail_current_a=10e-6,
)


# the comparator biases of a case, which apply only with the measured delays
BIAS_KEYS = ("low_bias_a", "high_bias_a")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    """One setting of the coarse path, run at every point on every step."""

    name: str
    law: str
    control: dict = field(default_factory=dict)
    delay: object = "measured"
    m1_width_um: float = 640.0
    mim_units: int = 16

    def describe(self):
        parts = [self.law]
        parts += [f"{key} {value:g}" for key, value in sorted(self.control.items()) if key not in BIAS_KEYS]
        if self.delay != "measured":
            parts.append(f"delay {self.delay * 1e9:g} ns")
        elif all(key in self.control for key in BIAS_KEYS):
            parts.append(f"delay measured at biases of {self.control['low_bias_a'] * 1e9:.4g} nA (VrefL) and "
                         f"{self.control['high_bias_a'] * 1e9:.4g} nA (VrefH)")
        else:
            parts.append("delay measured")
        parts.append(f"M1 {self.m1_width_um:g} um, C_C {self.mim_units} units")
        return ", ".join(parts)


def mim_farad(units, process):
    area, offset = kit.mim_parameters(CAPACITOR_CORNERS[process])
    return units * area * (MIM_UNIT_SIDE_UM + offset) ** 2


def stage_for(case, point):
    process, temperature, vin = point
    return loop.Stage(process, temperature, vin, m1_width_um=case.m1_width_um, mim_f=mim_farad(case.mim_units, process))


def control_for(case, point, table=None):
    settings = dict(BASE_CONTROL, law=case.law, **case.control)
    chosen = {key: settings.pop(key) for key in BIAS_KEYS if key in settings}
    if case.delay == "measured":
        return loop.measured_control(*point, table=table, **chosen, **settings)
    return loop.Control(comparator_delay_s=float(case.delay), **settings)


def step_edges(model, low, high):
    """Figures of a step up at STEP_START_S and of the step back one window later, as the study and the solver judge
    them."""
    back = STEP_START_S + WINDOW_S
    trace = model.simulate(loop.Load.step(low, high, STEP_START_S, back_s=back), back + WINDOW_S)
    return edge_figures(trace, model.control, STEP_START_S, -1), edge_figures(trace, model.control, back, 1)


def edge_figures(trace, control, start, direction):
    figures = loop.step_figures(trace, control, start, start + WINDOW_S, direction, REVERSAL_V)
    return {
        "droop_v": figures.droop_v,
        "extreme_v": figures.valley_v,
        "opposite_margin_v": figures.opposite_margin_v,
        "recovery_s": figures.recovery_s,
        "reversals": figures.reversals,
        "coarse_events": loop.coarse_events(trace, start, start + WINDOW_S),
    }


_tables = None


def _worker_tables(folder):
    global _tables
    if _tables is None:
        _tables = Tables(folder)
    return _tables


def run_one(job):
    """Both edges of one step at one point for one case, with the CPU time that the run took."""
    case, point, step, folder, table = job
    name, low, high = step
    started = time.process_time()
    result = {"case": case.name, "point": list(point), "step": name}
    try:
        tables = _worker_tables(folder)
        control = control_for(case, point, table)
        model = loop.Loop(tables, stage_for(case, point), control)
        result["rise"], result["fall"] = step_edges(model, low, high)
        result["delay_s"] = control.comparator_delay_s
    except loop.LoopError as error:
        result["error"] = str(error)
    result["cpu_s"] = time.process_time() - started
    return result


def jobs_for(cases, points, folder, table):
    return [(case, tuple(point), step, str(folder), table) for case in cases for point in points for step in STEPS]


def map_jobs(function, jobs, workers):
    """function over the jobs in order, in one process or one job a worker at a time, with the loop model's kernel
    compiled before the workers fork so that each inherits it."""
    if workers == 1:
        return [function(job) for job in jobs]
    kernel.prepare()
    with Pool(workers) as pool:
        return pool.map(function, jobs, chunksize=1)


def run(cases, points, folder, table=None, workers=None):
    """Every case at every point on every step, one model run per process at a time."""
    jobs = jobs_for(cases, points, folder, table)
    workers = workers or os.cpu_count() or 1
    started = time.monotonic()
    results = map_jobs(run_one, jobs, workers)
    return {"results": results, "wall_s": time.monotonic() - started, "workers": workers,
            "cpu_s": sum(result["cpu_s"] for result in results)}


# summaries

def point_name(point):
    """tt_hot and ss_cold for the specification's 125 C and -40 C, and the temperature itself at any other."""
    process, temperature, vin = point
    named = {125: "hot", -40: "cold"}.get(temperature)
    return f"{process}_{named or f'{temperature:g}C'} VIN {vin:g} V"


def failed(result):
    return "error" in result


def worst(entries, value, largest=True):
    """The entry with the largest (or least) value, the first of equal ones; an entry without a figure is worst."""
    if not entries:
        raise StudyError("no results to pick the worst from")

    def key(entry):
        figure = value(entry)
        if figure is None or (isinstance(figure, float) and math.isnan(figure)):
            return math.inf
        return figure if largest else -figure
    best = entries[0]
    for entry in entries[1:]:
        if key(entry) > key(best):
            best = entry
    return best


def summarise(results, case_name, limits):
    """Worst droop on the full step, least opposite-bound margin and worst recovery over every edge, for one case."""
    mine = [result for result in results if result["case"] == case_name]
    if not mine:
        raise StudyError(f"no results for case {case_name}")
    errors = [result for result in mine if failed(result)]
    good = [result for result in mine if not failed(result)]
    full = [result for result in good if result["step"] == STEPS[0][0]]
    edges = [(result, edge) for result in good for edge in ("rise", "fall")]
    summary = {"case": case_name, "runs": len(mine), "errors": [
        {"point": point_name(result["point"]), "step": result["step"], "error": result["error"]} for result in errors]}
    if full:
        droop = worst(full, lambda result: result["rise"]["droop_v"])
        summary["droop"] = {"value": droop["rise"]["droop_v"], "point": point_name(droop["point"])}
        summary["droop_meets"] = not errors and droop["rise"]["droop_v"] <= limits["droop_max_v"]
    if edges:
        margin = worst(edges, lambda entry: entry[0][entry[1]]["opposite_margin_v"], largest=False)
        recovery = worst(edges, lambda entry: entry[0][entry[1]]["recovery_s"])
        reversals = worst(edges, lambda entry: entry[0][entry[1]]["reversals"])
        for key, (result, edge), figure in (("margin", margin, "opposite_margin_v"),
                                            ("recovery", recovery, "recovery_s"),
                                            ("reversals", reversals, "reversals")):
            summary[key] = {"value": result[edge][figure], "point": point_name(result["point"]),
                            "step": result["step"], "edge": edge}
        summary["margin_meets"] = not errors and margin[0][margin[1]]["opposite_margin_v"] > 0
        summary["recovery_meets"] = not errors and recovery[0][recovery[1]]["recovery_s"] <= limits["recovery_max_s"]
    return summary


def write(report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(report, indent=1, default=lambda value: asdict(value) if hasattr(value, "__dataclass_fields__")
                      else str(value))
    path.write_text(text.replace("Infinity", '"inf"'))


def read(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("results"), list):
        raise StudyError(f"{path}: no results")
    for result in data["results"]:
        for edge in ("rise", "fall"):
            if edge in result and result[edge]["recovery_s"] == "inf":
                result[edge]["recovery_s"] = math.inf
    return data


def with_control(case, name, **settings):
    return replace(case, name=name, control=dict(case.control, **settings))


def coupling_efficiency(tables, points, units, m1_width_um=640.0, load_a=10e-3):
    """The least C_C/(C_C + C_G) over the points at the load, with the MIM at the corner of each point."""
    least = None
    for point in points:
        case = Case("coupling", "valley", m1_width_um=m1_width_um, mim_units=units)
        model = loop.Loop(tables, stage_for(case, point), loop.Control())
        gate, _ = model.operating_point(load_a)
        efficiency = model.efficiency(gate, model.control.vref_v)
        least = efficiency if least is None else min(least, efficiency)
    return least


def least_mim_units(tables, points, efficiency_min, m1_width_um=640.0, most=64):
    """The fewest MIM units that hold the coupling row at 10 mA at every point."""
    for units in range(1, most + 1):
        if coupling_efficiency(tables, points, units, m1_width_um) >= efficiency_min:
            return units
    raise StudyError(f"no C_C of up to {most} units holds a coupling efficiency of {efficiency_min:g}")


def gate_voltage(tables, point, m1_width_um, load_a=10e-3):
    """G at the load with VOUT at Vref (design review N3)."""
    case = Case("gate", "valley", m1_width_um=m1_width_um)
    model = loop.Loop(tables, stage_for(case, point), loop.Control())
    return model.operating_point(load_a)[0]


def cases(least_units, least_units_wide=None):
    """The cases of the coarse-law study: each law at the measured comparator delay, then the levers.

    least_units is the fewest MIM units that hold the coupling row with M1 at 640 um, least_units_wide with M1
    at 1,000 um.
    """
    least_units_wide = least_units_wide or least_units
    regulated = Case("g_10m", "slope_regulated", {"large_current_a": 10e-3, "regulation_band_v_per_s": 0.5e6,
                                                  "turn_off_delay_s": 0.1e-9})
    valley = Case("b_3m", "valley", {"large_current_a": 3e-3})
    laws = [
        Case("a_3m", "reentry", {"large_current_a": 3e-3}),
        Case("a_10m", "reentry", {"large_current_a": 10e-3}),
        valley,
        Case("b_10m", "valley", {"large_current_a": 10e-3}),
        Case("c_3m", "slope_stop", {"large_current_a": 3e-3}),
        Case("c_10m", "slope_stop", {"large_current_a": 10e-3}),
        Case("d_0.1", "replica", {"alpha": 0.1}),
        Case("d_0.3", "replica", {"alpha": 0.3}),
        Case("e_60p_30n", "slope_branches", {"slope_capacitance_f": 1.2e-12, "slope_idle_a": 30e-9}),
        Case("e_60p_1u", "slope_branches", {"slope_capacitance_f": 1.2e-12, "slope_idle_a": 1e-6}),
        Case("f_0.3", "replica_valley", {"alpha": 0.3, "large_current_a": 20e-3}),
        Case("f_1", "replica_valley", {"alpha": 1.0, "large_current_a": 20e-3}),
        regulated,
        with_control(regulated, "g_3m", large_current_a=3e-3),
        with_control(regulated, "g_10m_up_1m", large_up_current_a=1e-3),
        with_control(regulated, "g_10m_lag_0.25n", turn_off_delay_s=0.25e-9),
        with_control(regulated, "g_10m_lag_0.5n", turn_off_delay_s=0.5e-9),
        with_control(regulated, "g_10m_band_2", regulation_band_v_per_s=2e6),
    ]
    delays = [replace(case, name=f"{case.name}_delay_{delay * 1e9:g}n", delay=delay)
              for case in (valley, regulated) for delay in (0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9)]
    levers = [
        replace(regulated, name="g_10m_cc_least", mim_units=least_units),
        replace(regulated, name="g_10m_cc_24p", mim_units=19),
        replace(regulated, name="g_10m_m1_800", m1_width_um=800.0),
        replace(regulated, name="g_10m_m1_1000", m1_width_um=1000.0),
        replace(regulated, name="g_10m_cc_least_delay_1n", mim_units=least_units, delay=1e-9),
        replace(regulated, name="g_10m_m1_1000_delay_1n", m1_width_um=1000.0, delay=1e-9),
        replace(regulated, name="g_10m_m1_1000_cc_least", m1_width_um=1000.0, mim_units=least_units_wide),
        replace(regulated, name="g_10m_m1_1000_cc_least_delay_1.5n", m1_width_um=1000.0,
                mim_units=least_units_wide, delay=1.5e-9),
    ]
    return laws + delays + levers


def count_exits(vout, low_v, high_v):
    """Times VOUT leaves the deadzone, counting a start outside it as one."""
    if len(vout) == 0:
        raise StudyError("no samples to count deadzone exits in")
    outside = (vout < low_v) | (vout > high_v)
    return int(outside[0]) + int(((~outside[:-1]) & outside[1:]).sum())


def disturbed_start(tables, case, point, load_a=10e-6, start_v=0.965, duration_s=4e-6, count_from_s=1e-6,
                    table=None):
    """VOUT released below VrefL at a steady load, then the deadzone exits counted from count_from_s on."""
    control = control_for(case, point, table)
    model = loop.Loop(tables, stage_for(case, point), control)
    trace = model.simulate(loop.Load(((0.0, load_a),)), duration_s, vout_v=start_v)
    late = trace.time >= count_from_s
    exits = count_exits(trace.vout[late], control.vref_low_v, control.vref_high_v)
    subvt = [text for _, text in trace.events if "event" in text and "ended" not in text]
    return {"exits": exits, "lowest_v": float(trace.vout[late].min()), "highest_v": float(trace.vout[late].max()),
            "events": len(subvt), "subvt_set_in_every_event": all("subvt set" in text for text in subvt),
            "trace": trace, "control": control}


CHOSEN = "g_10m"
FAULTS = {"m1_half_width": dict(m1_width_um=320.0), "cc_quarter": dict(mim_units=4)}


def fault_cases(chosen, delays=("measured", 1e-9)):
    found = []
    for delay in delays:
        base = replace(chosen, delay=delay)
        suffix = "" if delay == "measured" else f"_delay_{delay * 1e9:g}n"
        found.append(replace(base, name=f"{chosen.name}{suffix}_clean"))
        found += [replace(base, name=f"{chosen.name}{suffix}_fault_{name}", **change) for name, change in FAULTS.items()]
    return found


def _steady_one(job):
    case, point, folder, table = job
    started = time.process_time()
    result = {"case": case.name, "point": list(point)}
    try:
        found = disturbed_start(_worker_tables(folder), case, tuple(point), table=table)
        result.update({key: value for key, value in found.items() if key not in ("trace", "control")})
    except loop.LoopError as error:
        result["error"] = str(error)
    result["cpu_s"] = time.process_time() - started
    return result


def study(root, workers=None, only=None):
    """The whole coarse-law study of dldo10m, as a report."""
    from .. import spec as specification

    root = Path(root)
    design = specification.load(root / "specs" / "dldo10m.yaml")
    folder = root / "tables"
    table = root / "tables" / "ct_comparator.yaml"
    tables = Tables(folder)
    points = [(point.process, point.temperature_c, point.vin_v) for point in design.corner_points]
    top = [point for point in points if point[2] == design.supply.vin_max_v]
    started = time.monotonic()

    least = least_mim_units(tables, top, design.coupling.efficiency_min)
    least_wide = least_mim_units(tables, top, design.coupling.efficiency_min, 1000.0)
    coupling = {units: coupling_efficiency(tables, top, units) for units in sorted({least, 16, 19})}
    coupling_wide = {units: coupling_efficiency(tables, top, units, 1000.0) for units in sorted({least_wide, 16})}
    gates = {width: {point_name(point): gate_voltage(tables, point, width) for point in points
                     if point[0] == "ss" and point[2] == design.supply.vin_min_v}
             for width in (640.0, 800.0, 1000.0)}

    # every case runs with the comparator biases that the solver would choose from the measured tables
    chosen_biases = biases.choose(table, points, design.quiescent.max_a)
    grid = [with_control(case, case.name, low_bias_a=chosen_biases.low_a, high_bias_a=chosen_biases.high_a)
            for case in cases(least, least_wide)]
    chosen = next(case for case in grid if case.name == CHOSEN)
    grid += fault_cases(chosen)
    if only:
        grid = [case for case in grid if case.name in only]
        if not grid:
            raise StudyError(f"no case named {', '.join(only)}")
    runs = run(grid, points, folder, table, workers)

    steady_cases = [replace(chosen, name=f"{chosen.name}_steady_clean"),
                    replace(chosen, name=f"{chosen.name}_steady_fault_subvt_tied_off",
                            control=dict(chosen.control, subvt=False))]
    jobs = [(case, point, str(folder), table) for case in steady_cases for point in points]
    steady = map_jobs(_steady_one, jobs, workers or os.cpu_count() or 1)

    limits = {"droop_max_v": design.load_step.droop_max_v, "recovery_max_s": design.load_step.recovery_max_s}
    return {
        "cases": [dict(asdict(case), description=case.describe()) for case in grid],
        "summaries": [summarise(runs["results"], case.name, limits) for case in grid],
        "results": runs["results"],
        "steady": steady,
        "comparator_biases": asdict(chosen_biases),
        "least_mim_units": least,
        "least_mim_units_wide": least_wide,
        "coupling": coupling,
        "coupling_wide": coupling_wide,
        "gate_voltage_10ma": gates,
        "limits": limits,
        "workers": runs["workers"],
        "cpu_s": runs["cpu_s"] + sum(result["cpu_s"] for result in steady),
        "wall_s": time.monotonic() - started,
    }


def figure_text(value, scale, unit, digits=1):
    if value is None:
        return "none"
    if isinstance(value, float) and math.isinf(value):
        return "never"
    return f"{value * scale:.{digits}f} {unit}"


def summary_line(summary):
    parts = [summary["case"]]
    if "droop" in summary:
        parts.append(f"droop {figure_text(summary['droop']['value'], 1e3, 'mV')} at {summary['droop']['point']}")
    if "margin" in summary:
        margin = summary["margin"]
        parts.append(f"margin {figure_text(margin['value'], 1e3, 'mV')} at {margin['point']} {margin['step']} "
                     f"{margin['edge']}")
        parts.append(f"recovery {figure_text(summary['recovery']['value'], 1e9, 'ns', 0)}")
        parts.append(f"reversals {summary['reversals']['value']}")
    if summary["errors"]:
        parts.append(f"{len(summary['errors'])} runs failed")
    return "; ".join(parts)


def margin_text(summary):
    if "margin" not in summary:
        return "none"
    margin = summary["margin"]
    return f"{figure_text(margin['value'], 1e3, 'mV')} ({margin['point']}, {margin['step'].replace('_', ' ')} mA, " \
           f"{margin['edge']})"


def markdown(report):
    """The study's tables, as a generated page."""
    lines = ["<!-- Generated by `make study` (kealdosizer.sizing.study) from the loop model; do not edit. -->", "",
             "# Coarse-law study results", "",
             f"{len(report['results']) + len(report['steady'])} model runs took {report['cpu_s']:.0f} s of CPU in all "
             f"and {report['wall_s']:.0f} s on {report['workers']} workers.", "",
             "## Cases", "",
             "| Case | Setting | Worst droop, 0.1 to 10 mA | Least opposite-bound margin | Longest recovery | "
             "Most reversals | Failed runs |",
             "|---|---|---|---|---|---|---|"]
    settings = {case["name"]: case["description"] for case in report["cases"]}
    for summary in report["summaries"]:
        droop = summary.get("droop")
        recovery = summary.get("recovery")
        reversals = summary.get("reversals")
        lines.append(
            f"| {summary['case']} | {settings[summary['case']]} | "
            f"{figure_text(droop['value'], 1e3, 'mV') + ' (' + droop['point'] + ')' if droop else 'none'} | "
            f"{margin_text(summary)} | "
            f"{figure_text(recovery['value'], 1e9, 'ns', 0) if recovery else 'none'} | "
            f"{reversals['value'] if reversals else 'none'} | {len(summary['errors'])} |")
    lines += ["", "## Droop at every point", "",
              "Droop of the 0.1 to 10 mA step in millivolts, for each case at each point.", ""]
    points = []
    for result in report["results"]:
        if result["point"] not in points:
            points.append(result["point"])
    lines.append("| Case | " + " | ".join(point_name(point) for point in points) + " |")
    lines.append("|---|" + "---|" * len(points))
    for summary in report["summaries"]:
        row = []
        for point in points:
            found = [result for result in report["results"] if result["case"] == summary["case"]
                     and result["point"] == point and result["step"] == STEPS[0][0]]
            if not found:
                row.append("")
            elif "error" in found[0]:
                row.append("failed")
            else:
                row.append(f"{found[0]['rise']['droop_v'] * 1e3:.0f}")
        lines.append(f"| {summary['case']} | " + " | ".join(row) + " |")
    lines += ["", "## Disturbed start at 10 uA", "",
              "VOUT released at 0.965 V with a 10 uA load, deadzone exits counted from 1 us to 4 us.", "",
              "| Case | Point | Exits | Lowest VOUT | Highest VOUT | subvt set in every event |",
              "|---|---|---|---|---|---|"]
    for result in report["steady"]:
        if "error" in result:
            lines.append(f"| {result['case']} | {point_name(result['point'])} | failed: {result['error']} | | | |")
            continue
        lines.append(f"| {result['case']} | {point_name(result['point'])} | {result['exits']} | "
                     f"{result['lowest_v']:.3f} V | {result['highest_v']:.3f} V | "
                     f"{'yes' if result['subvt_set_in_every_event'] else 'no'} |")
    lines += ["", "## Coupling and gate voltage", "",
              f"The fewest MIM units of 25 um that hold the coupling row at 10 mA and VIN 1.8 V at every corner "
              f"are {report['least_mim_units']}.", "",
              "| MIM units | Least coupling efficiency |", "|---|---|"]
    for units, value in report["coupling"].items():
        lines.append(f"| {units} | {value:.4f} |")
    lines += ["", f"With M1 at 1,000 um the fewest are {report['least_mim_units_wide']}.", "",
              "| MIM units, M1 1,000 um | Least coupling efficiency |", "|---|---|"]
    for units, value in report["coupling_wide"].items():
        lines.append(f"| {units} | {value:.4f} |")
    lines += ["", "| M1 width | " + " | ".join(next(iter(report["gate_voltage_10ma"].values())).keys()) + " |",
              "|---|" + "---|" * len(next(iter(report["gate_voltage_10ma"].values())))]
    for width, gates in report["gate_voltage_10ma"].items():
        lines.append(f"| {float(width):g} um | " + " | ".join(f"{value:.3f} V" for value in gates.values()) + " |")
    return "\n".join(lines) + "\n"
