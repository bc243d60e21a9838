import argparse
import csv
import json
import math
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import characterise, coupling, netlist, sizes, spec, yamlfile
from .devices import TableError, Tables, sweep
from .sizing import comparator, loop, solver, study
from .kit import KitError
from .layout import checks
from .layout.export import ExportError
from .layout.templates import LayoutError


def build(design, root=Path("."), spec_path=None):
    """The netlists, layout and report of a design from its sizes, with the specification that sizes.json records.
    With spec_path, sizes recorded from another specification or other bytes of it are refused."""
    out = root / "build" / design
    sizes_path = out / "sizes.json"
    table = sizes.load(sizes_path)
    try:
        recorded = sizes.sized_spec(table, sizes_path, root)
        if spec_path is not None:
            given = sizes.spec_entry(root / spec_path, root)
            if recorded.resolve() != (root / spec_path).resolve() or given["sha256"] != table["spec"]["sha256"]:
                raise sizes.SizesError(f"{sizes_path} was sized from {table['spec']['path']} (SHA-256 "
                                       f"{table['spec']['sha256'][:12]}), not from {given['path']} (SHA-256 "
                                       f"{given['sha256'][:12]})")
    except sizes.SizesError as error:
        if spec_path is None:
            raise
        raise sizes.SizesError(f"{error}; to build {design} from {spec_path}, remove build/{design}/sizes.json and "
                               f"rerun `make`") from error
    specification = spec.load(recorded)
    if specification.block != design:
        raise sizes.SizesError(f"{sizes_path} was sized from {table['spec']['path']}, a specification of "
                               f"{specification.block}, not of {design}")
    current = specification.load.max_a

    stage = sizes.plan_power_stage(table["power_stage"])
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)

    (out / "netlist" / "power_stage.spice").write_text(netlist.power_stage(stage, source=str(sizes_path)))
    tables = Tables(root / "tables")
    for bound in characterise.BOUNDS:
        sized = comparator.size(tables, bound)
        (out / "netlist" / f"{sized.cell}.spice").write_text(
            netlist.ct_comparator(sized, source="kealdosizer.sizing.comparator"))

    from .layout import power_stage as layout

    gds = out / "gds" / "power_stage.gds"
    drawn = layout.build(stage, current, gds)
    opening = checks.guard_ring_closed(gds, "power_stage")
    failures = checks.implant_enclosures(gds, "power_stage")
    if failures:
        raise checks.CheckError("power_stage: " + "; ".join(failures))
    report = {
        "cell": "power_stage",
        "fingers": stage.fingers,
        "finger_width_um": stage.finger_width_um,
        "m1_length_um": stage.m1_length_um,
        "cc_units": stage.units,
        "cc_array": [stage.rows, stage.columns],
        "cc_unit_side_um": stage.unit_side_um,
        "cc_nominal_pf": round(stage.cc_farad("nom") * 1e12, 3),
        "cc_low_pf": round(stage.cc_farad("low") * 1e12, 3),
        "strap_current_ma": current * 1e3,
        **drawn.report,
        "guard_ring_opening_um2": round(opening, 1),
    }
    (out / "power_stage.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def built_line(design, report, root=Path(".")):
    netlists = ", ".join(f"netlist/{cell}.spice" for cell in
                         ["power_stage", *(characterise.cell(bound) for bound in characterise.BOUNDS)])
    rows, columns = report["cc_array"]
    return (f"{root / 'build' / design}: {netlists}, gds/power_stage.gds and power_stage.json written; M1 "
            f"{report['fingers']} fingers of {report['finger_width_um']:g} um, C_C {report['cc_units']} units in "
            f"{rows} rows of {columns}")


def tables(jobs=None, root=Path(".")):
    start = time.monotonic()
    plan = sweep.read_plan(root / "tables" / "sweep.yaml")
    written = sweep.run(plan, root / "tables", root / "build" / "tables", jobs)
    size = sum(path.stat().st_size for path in written)
    print(f"{len(written)} tables, {size / 1e6:.2f} MB, in {time.monotonic() - start:.0f} s")


def coupling_assertion(design, root=Path(".")):
    specification = spec.load(root / "specs" / f"{design}.yaml")
    stage = coupling.read_extracted(root / "build" / "extracted" / "power_stage.spice")
    points, worst, minimum = coupling.evaluate(Tables(root / "tables"), stage,
                                               root / "signoff" / f"{design}.limits.toml", specification.output.vout_v)
    report = {"extracted": stage.path, "minimum": minimum, "worst": worst, "points": points}
    out = root / "build" / design
    out.mkdir(parents=True, exist_ok=True)
    (out / "coupling.json").write_text(json.dumps(report, indent=1) + "\n")

    print(f"{'corner':8} {'VIN':>5} {'load':>8} {'G':>7} {'C_C pF':>8} {'C_G pF':>7} {'ratio':>7} {'MIM only':>8}")
    for point in points:
        print(f"{point['corner']:8} {point['vin_v']:5.2f} {point['load_a'] * 1e3:6.2f}mA {point['gate_v']:7.4f}"
              f" {point['cc_f'] * 1e12:8.3f} {point['cg_f'] * 1e12:7.3f} {point['efficiency']:7.4f} {point['mim_only']:8.4f}")
    verdict = "holds" if worst["efficiency"] >= minimum else "fails"
    print(f"worst {worst['efficiency']:.4f} at {worst['corner']}, VIN {worst['vin_v']:g} V, {worst['load_a'] * 1e3:g} mA"
          f" (MIM only {worst['mim_only']:.4f}); the limit of {minimum:g} {verdict}")
    return worst["efficiency"] >= minimum


# outputs of a build, which a new sizing of the design removes
BUILT = ("netlist", "gds", "power_stage.json")


def accepting(design, rows, through_make):
    """How to write the sizes with these rows accepted as unmet, on the command line and, for a design that make
    sizes from its own specification, through make."""
    flag = f"--accept-unmet {' '.join(rows)}"
    if not through_make:
        return flag
    make = "make" if design == "dldo10m" else f"make DESIGN={design}"
    return f"{flag}, or through make with `{make} ACCEPT_UNMET=\"{' '.join(rows)}\"`"


def best_sizes(found):
    chosen = found.sizes
    return (f"best sizes found: M1 {chosen['m1_fingers']} fingers of {chosen['m1_finger_um']:g} um "
            f"({chosen['m1_fingers'] * chosen['m1_finger_um']:g} um), C_C {chosen['mim_units']} units, VrefL bias "
            f"{chosen['comparators']['low']['bias_a'] * 1e9:.4g} nA, VrefH bias "
            f"{chosen['comparators']['high']['bias_a'] * 1e9:.4g} nA")


def remove_built(out):
    """Remove the outputs of the last build of a design. Returns whether there were any."""
    found = False
    for name in BUILT:
        path = out / name
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        elif path.exists() or path.is_symlink():
            path.unlink()
        else:
            continue
        found = True
    return found


def size(design, spec_path=None, accept=(), jobs=None, root=Path(".")):
    default = root / "specs" / f"{design}.yaml"
    spec_path = Path(spec_path) if spec_path is not None else default
    through_make = spec_path.resolve() == default.resolve()
    design_spec = spec.load(spec_path)
    if design_spec.block != design:
        raise solver.SolverError(f"the specification is of {design_spec.block}, not {design}")
    entry = sizes.spec_entry(spec_path, root)
    never = solver.unjudged(accept)
    if never:
        print(f"kealdosizer: {design} not sized; {', '.join(never)} cannot be judged yet "
              f"({solver.NOT_EVALUATED[never[0]]}); rerun with {accepting(design, [*accept, *never], through_make)} "
              f"to write the best sizes with {'it' if len(never) == 1 else 'them'} marked unmet", file=sys.stderr)
        return 1
    table = characterise.table_for(root, design, entry["path"])
    found = solver.Solver(design_spec, root / "tables", table, jobs, spec_path).solve(accept)
    for row in found.rows:
        print(solver.row_line(row))
    if found.refused:
        rows = [name for name in solver.ROWS if name in found.refused or name in accept]
        print(f"kealdosizer: {design} not sized; unmet rows not accepted: {', '.join(found.refused)}; "
              f"{best_sizes(found)}; rerun with {accepting(design, rows, through_make)} to write these sizes with "
              f"the rows marked unmet, or see doc/dldo10m/sizing.md for what each row needs", file=sys.stderr)
        return 1
    out = root / "build" / design
    removed = remove_built(out)
    found.sizes["spec"] = entry
    solver.write(found, out)
    print(f"M1 {found.sizes['m1_fingers']} fingers of {solver.FINGER_UM:g} um, C_C {found.sizes['mim_units']} units; "
          f"{found.evaluations} loop-model evaluations in {found.seconds:.0f} s"
          + (f"; written with unmet rows {', '.join(found.unmet)}" if found.unmet else "")
          + f"; {out / 'sizes.json'} records {entry['path']}"
          + ("; the netlists, layout and report of the last build removed" if removed else ""))
    return 0


def coarse_law_study(design, jobs=None, only=None, root=Path(".")):
    if design != "dldo10m":
        raise study.StudyError(f"the coarse-law study is written for dldo10m, not {design}")
    report = study.study(root, jobs, only)
    output = root / "build" / design / "coarse_law_study.json"
    study.write(report, output)
    if not only:
        page = root / "studies" / "coarse_law" / "results.md"
        page.parent.mkdir(parents=True, exist_ok=True)
        page.write_text(study.markdown(report))
    for summary in report["summaries"]:
        print(study.summary_line(summary))
    print(f"{len(report['results']) + len(report['steady'])} model runs, {report['cpu_s']:.0f} s of CPU in all, "
          f"{report['wall_s']:.0f} s on {report['workers']} workers; {output} written")
    return 0


# the first-cut stage and coarse law, for the loop command where no sized design is given or found
FIRST_CUT_LOOP = dict(law="valley", alpha=1.0, large_current_a=3e-3, small_current_a=50e-6, turn_off_delay_s=0.0)
# settings that the model's messages name, and the flags that set them
LOOP_FLAGS = {"large_current_a": "--large", "small_current_a": "--small", "turn_off_delay_s": "--turn-off",
              "comparator_delay_s": "--delay", "duration_s": "--duration"}
STEP_START_S = 20e-9
WAVEFORM_COLUMNS = ("time_s", "vout_v", "g_v", "b_v", "load_a", "m1_current_a")


def law_letters():
    return {name: match[1] for name, text in loop.LAWS.items() if (match := re.search(r"\(law (\w)\)\s*$", text))}


def law_name(name):
    letter = law_letters().get(name)
    return f"{name} ({letter})" if letter else name


@dataclass
class LoopDesign:
    source: str
    control: dict
    chosen: dict
    table: Path
    sized: tuple = None

    def stage(self, point):
        if self.sized is None:
            return loop.Stage(*point)
        return solver.stage_for(point, *self.sized)


def loop_design(args, root):
    """The stage and control settings that the loop command starts from: the sized design if there is one."""
    path = Path(args.sizes) if args.sizes else root / "build" / "dldo10m" / "sizes.json"
    if args.first_cut or (not args.sizes and not path.is_file()):
        return LoopDesign("the first-cut stage", dict(FIRST_CUT_LOOP), {}, root / characterise.TABLE)
    table = sizes.load(path)
    try:
        fingers, units, control = table["m1_fingers"], table["mim_units"], dict(table["control"])
        length = table["power_stage"]["m1_length_um"]
        chosen = {f"{bound}_bias_a": table["comparators"][bound]["bias_a"] for bound in ("low", "high")}
    except (KeyError, TypeError) as error:
        raise sizes.SizesError(f"{path}: not written by kealdosizer size ({error} missing)") from error
    try:
        spec_path = sizes.sized_spec(table, path, root)
    except sizes.SizesError as error:
        raise sizes.SizesError(f"{error}, or run the first-cut stage with --first-cut") from error
    design = spec.load(spec_path)
    shown = table["spec"]["path"]
    return LoopDesign(f"{design.block}, {path} sized from {shown}", control, chosen,
                      characterise.table_for(root, path.parent.name, shown),
                      (fingers, units, length, design.output.load_capacitance_f))


def flag_number(flag, text, unit):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise loop.LoopError(f"{flag} {text}: not a number of {unit}")
    return value


def listed(values, unit=""):
    words = [f"{value:g}" if isinstance(value, float) else str(value) for value in values]
    text = words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"
    return f"{text}{' ' + unit if unit else ''}"


def loop_point(args, tables, table, measured):
    """The process, temperature and VIN of the loop command, each refused by its flag where the device tables, or
    with measured delays the comparator table, do not hold it."""
    plan = tables.plan
    process = args.process
    if process not in plan.corners:
        raise loop.LoopError(f"--process {process}: the device tables hold {listed(plan.corners)}; give one of them")
    temperature = flag_number("--temperature", args.temperature, "degrees Celsius")
    swept = [float(value) for value in plan.temperatures_c]
    temperature = next((value for value in swept if math.isclose(value, temperature)), None)
    if temperature is None:
        raise loop.LoopError(f"--temperature {args.temperature}: the device tables hold {listed(swept, 'C')}; give "
                             "one of them")
    vin = flag_number("--vin", args.vin, "volts")
    if measured:
        points = [point for point in characterise.read_table(table)[1]["points"] if point["process"] == process]
        held = sorted({float(point["temperature_c"]) for point in points})
        if not any(math.isclose(value, temperature) for value in held):
            raise loop.LoopError(f"--temperature {args.temperature}: {table} holds comparator delays at {process} "
                                 f"at {listed(held, 'C') if held else 'no temperature'}; give one of them, or a "
                                 "fixed delay with --delay")
        inputs = sorted({float(point["vin_v"]) for point in points
                         if math.isclose(point["temperature_c"], temperature)})
        vin_held = next((value for value in inputs if math.isclose(value, vin)), None)
        if vin_held is None:
            raise loop.LoopError(f"--vin {args.vin}: {table} holds comparator delays at {process} {temperature:g} C "
                                 f"at VIN {listed(inputs, 'V')}; give one of them, or a fixed delay with --delay")
        return process, temperature, vin_held
    lowest, highest = loop.Control().vref_high_v, max(plan.vds_v)
    if not lowest < vin <= highest:
        raise loop.LoopError(f"--vin {args.vin}: the model needs VIN above VrefH, {lowest:g} V, and the device tables "
                             f"reach {highest:g} V; give a VIN in that range")
    return process, temperature, vin


def write_waveform(trace, path):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(WAVEFORM_COLUMNS)
        for row in zip(trace.time, trace.vout, trace.gate, trace.bleeder_gate, trace.load, trace.m1_current):
            writer.writerow([f"{value:.9g}" for value in row])


def coarse_event_times(trace):
    return [time for time, text in trace.events if text.startswith(("down event,", "up event,"))]


def plot_waveform(trace, control, path, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 6), layout="constrained")
    FigureCanvasAgg(figure)
    top, bottom = figure.subplots(2, 1, sharex=True)
    nanoseconds = trace.time * 1e9
    top.plot(nanoseconds, trace.vout, color="tab:blue", label="VOUT")
    for level, name in ((control.vref_low_v, "VrefL"), (control.vref_high_v, "VrefH")):
        top.axhline(level, color="grey", linestyle=":", linewidth=1)
        top.annotate(name, (nanoseconds[-1], level), ha="right", va="bottom", color="grey", fontsize=8)
    bottom.plot(nanoseconds, trace.gate, color="tab:green", label="G")
    for index, time in enumerate(coarse_event_times(trace)):
        for axes in (top, bottom):
            axes.axvline(time * 1e9, color="tab:red", linewidth=0.8, alpha=0.6,
                         label="coarse event" if index == 0 else None)
    top.set_ylim(min(trace.vout.min(), control.vref_low_v) - 0.01, max(trace.vout.max(), control.vref_high_v) + 0.01)
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("G (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title, fontsize=10)
    top.legend(loc="best", fontsize=8)
    bottom.legend(loc="best", fontsize=8)
    figure.savefig(path, format="png", dpi=100)


def load_step(args, root=Path(".")):
    number = coupling.spice_number
    design = loop_design(args, root)
    tables = Tables(root / "tables")
    measured = args.delay == "measured"
    process, temperature, vin = point = loop_point(args, tables, design.table, measured)
    stage = design.stage(point)
    settings = dict(design.control)
    given = dict(law=args.law, alpha=args.alpha and flag_number("--alpha", args.alpha, "replica currents"),
                 large_current_a=args.large and number(args.large),
                 small_current_a=args.small and number(args.small),
                 turn_off_delay_s=args.turn_off and number(args.turn_off))
    settings.update({key: value for key, value in given.items() if value is not None})
    low, high = number(args.low), number(args.high)
    if low == high:
        raise loop.LoopError(f"--low {args.low} and --high {args.high} are the same load; a step needs two")
    rise = high > low
    try:
        if measured:
            control = loop.measured_control(process, temperature, vin, table=design.table, **design.chosen,
                                            **settings)
        else:
            control = loop.Control(comparator_delay_s=number(args.delay), **settings)
        model = loop.Loop(tables, stage, control)
        duration = number(args.duration)
        trace = model.simulate(loop.Load.step(low, high, STEP_START_S), duration)
        figures = loop.step_figures(trace, control, STEP_START_S, duration, -1 if rise else 1)
    except loop.LoopError as error:
        message = str(error)
        for name, flag in LOOP_FLAGS.items():
            message = message.replace(name, flag)
        raise loop.LoopError(message) from error

    print(f"point = {characterise.point_label(*point)}")
    print(f"design = {design.source}, M1 {stage.m1_width_um:g} um, C_C {stage.mim_f * 1e12:.2f} pF, "
          f"law {law_name(control.law)}")
    print(f"step = {low * 1e3:g} mA to {high * 1e3:g} mA at {STEP_START_S * 1e9:g} ns, a {'rise' if rise else 'fall'} "
          "in load")
    print(f"comparator_delay_ns = {control.comparator_delay_s * 1e9:.3f}")
    if control.high_comparator_delay_s is not None:
        print(f"high_comparator_delay_ns = {control.high_comparator_delay_s * 1e9:.3f}")
    if rise:
        print(f"droop_mv = {figures.droop_v * 1e3:.3f}")
        print(f"valley_ns = {(figures.valley_s - STEP_START_S) * 1e9:.3f}")
        print(f"highest_after_valley_v = {figures.highest_after_valley_v:.5f}")
    else:
        print(f"rise_mv = {figures.droop_v * 1e3:.3f}")
        print(f"peak_ns = {(figures.valley_s - STEP_START_S) * 1e9:.3f}")
        print(f"lowest_after_peak_v = {figures.highest_after_valley_v:.5f}")
    print(f"opposite_margin_mv = {figures.opposite_margin_v * 1e3:.3f}")
    recovery = f"{figures.recovery_s * 1e9:.3f}" if math.isfinite(figures.recovery_s) else "never"
    print(f"recovery_ns = {recovery}")
    print(f"reversals = {figures.reversals}")
    if args.csv:
        write_waveform(trace, args.csv)
        print(f"waveform = {args.csv}")
    if args.plot:
        plot_waveform(trace, control, args.plot, f"{design.source}, {characterise.point_label(*point)}, "
                                                 f"{low * 1e3:g} mA to {high * 1e3:g} mA")
        print(f"plot = {args.plot}")


def law_help():
    letters = law_letters()
    laws = sorted(loop.LAWS, key=lambda name: letters.get(name, name))
    return (f"coarse law, one of {', '.join(law_name(name) for name in laws)} (default: that of the design, "
            f"{law_name(solver.CHOSEN_LAW['law'])} for the sizes of kealdosizer size and "
            f"{law_name(FIRST_CUT_LOOP['law'])} for the first-cut stage)")


def parser():
    top = argparse.ArgumentParser(prog="kealdosizer")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the netlists and layouts of a design into build/")
    command.add_argument("design")
    command.add_argument("--spec", help="refuse sizes that sizes.json does not record as sized from this "
                                        "specification as it stands (default: build from the one it records)")
    command = commands.add_parser("tables", help="sweep the devices in ngspice and write tables/")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    command = commands.add_parser("coupling", help="C_C/(C_C+C_G) of the extracted power stage at every corner")
    command.add_argument("design")
    command = commands.add_parser("characterise", help="run the cell benches of the CT comparator")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    command.add_argument("--spec", help="measure only the corner points of this specification that the committed "
                                        "table lacks, into build/NAME/ct_comparator.yaml")
    command = commands.add_parser("size", help="size a design from its specification into build/DESIGN/sizes.json")
    command.add_argument("design")
    command.add_argument("--spec", help="specification file (default: specs/DESIGN.yaml)")
    command.add_argument("--accept-unmet", nargs="*", default=[], metavar="ROW",
                         help="write the sizes of the best point even though these rows are unmet")
    command.add_argument("--jobs", type=int, default=None, help="model runs at once (default: one a core)")
    command = commands.add_parser("study", help="the coarse-law study on the loop model at every corner and VIN")
    command.add_argument("design")
    command.add_argument("--jobs", type=int, default=None, help="model runs at once (default: one a core)")
    command.add_argument("--only", nargs="*", help="run only these cases")
    command = commands.add_parser("loop", help="one load step of the reduced-order loop model")
    command.add_argument("--process", default="tt", help="process corner, tt, ss or ff (default: %(default)s)")
    command.add_argument("--temperature", default="125", help="temperature in C (default: %(default)s C)")
    command.add_argument("--vin", default="1.8", help="input voltage in V (default: %(default)s V)")
    command.add_argument("--sizes", help="sizes.json that kealdosizer size wrote (default: build/dldo10m/sizes.json "
                                         "where it exists, else the first-cut stage)")
    command.add_argument("--first-cut", action="store_true",
                         help=f"run the first-cut stage with law {law_name(FIRST_CUT_LOOP['law'])} instead of the "
                              "sized design (default: off)")
    command.add_argument("--law", choices=sorted(loop.LAWS), metavar="LAW", help=law_help())
    command.add_argument("--alpha", help="large branch of laws (d) and (f) as a multiple of the M1 replica current, "
                                         "no unit (default: that of the design, 1 for the first-cut stage)")
    command.add_argument("--large", help="large branch current in A, with SPICE suffixes such as 3m (default: that of "
                                         "the design, the full load for sized designs and 3m for the first-cut stage)")
    command.add_argument("--small", help="small branch current in A (default: that of the design, 50u)")
    command.add_argument("--delay", default="measured",
                         help="CT comparator delay in s, such as 2n, or 'measured' for the delays that the design's "
                              "comparator table holds at the point (default: %(default)s)")
    command.add_argument("--turn-off", help="turn-off delay of the branches, or the detector lag of law (g), in s "
                                            "(default: that of the design, 0.1n for law (g) as sized and 0 for the "
                                            "first-cut stage)")
    command.add_argument("--low", default="0.1m", help="load before the step in A (default: %(default)s A)")
    command.add_argument("--high", default="10m", help="load after the step in A, below --low for a fall "
                                                       "(default: %(default)s A)")
    command.add_argument("--duration", default="1u", help="time simulated in s, the step starting at 20 ns "
                                                          "(default: %(default)s s)")
    command.add_argument("--csv", metavar="PATH", help="write the waveform, one row a sample, to this CSV file "
                                                       "(default: none)")
    command.add_argument("--plot", metavar="PATH", help="write a PNG of VOUT and G against time, with the coarse "
                                                        "events marked, to this file (default: none)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    root = Path(".")
    try:
        if args.command == "tables":
            tables(args.jobs)
            return 0
        if args.command == "coupling":
            return 0 if coupling_assertion(args.design) else 1
        if args.command == "size":
            return size(args.design, args.spec and Path(args.spec), args.accept_unmet, args.jobs)
        if args.command == "study":
            return coarse_law_study(args.design, args.jobs, args.only)
        if args.command == "loop":
            load_step(args)
            return 0
        if args.command == "characterise" and args.spec:
            specification = spec.load(args.spec)
            points = [(point.process, point.temperature_c, point.vin_v) for point in specification.corner_points]
            out = characterise.extended_table(root, specification.block)
            added = characterise.characterise_points(root, points, out, args.jobs)
            if added:
                print(f"{len(added)} points added to {out}, "
                      f"{', '.join(characterise.point_label(*point) for point in added)}; kealdosizer size "
                      f"{specification.block} reads it, and {characterise.TABLE} is unchanged")
            else:
                print(f"{out if out.exists() else characterise.TABLE} already holds every corner point of {args.spec}")
            return 0
        if args.command == "characterise":
            report = characterise.characterise(workers=args.jobs)
            print("\n".join(characterise.summary(report)))
            print(f"{len(report['runs'])} runs; build/dldo10m/ct_comparator.json and {characterise.TABLE} written")
            return 0
        report = build(args.design, root, args.spec and Path(args.spec))
    except (OSError, KitError, LayoutError, ExportError, checks.CheckError, sizes.SizesError,
            spec.SpecError, yamlfile.YamlError, TableError, coupling.CouplingError, loop.LoopError,
            comparator.ComparatorError, characterise.CharacteriseError, study.StudyError,
            solver.SolverError) as error:
        print(f"kealdosizer: {error}", file=sys.stderr)
        return 1
    print(built_line(args.design, report, root))
    return 0
