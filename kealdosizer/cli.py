import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import characterise, coupling, netlist, sizes, spec, yamlfile
from .devices import TableError, Tables, sweep
from .sizing import comparator, loop, solver, study
from .kit import KitError
from .layout import checks
from .layout.export import ExportError
from .layout.templates import LayoutError


def build(design, root=Path(".")):
    spec_path = root / "specs" / f"{design}.yaml"
    sizes_path = root / "build" / design / "sizes.json"
    current = spec.load(spec_path).load.max_a

    table = sizes.load(sizes_path)["power_stage"]
    stage = sizes.plan_power_stage(table)
    out = root / "build" / design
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


def size(design, spec_path=None, accept=(), jobs=None, root=Path(".")):
    spec_path = spec_path or root / "specs" / f"{design}.yaml"
    design_spec = spec.load(spec_path)
    if design_spec.block != design:
        raise solver.SolverError(f"the specification is of {design_spec.block}, not {design}")
    never = solver.unjudged(accept)
    if never:
        print(f"kealdosizer: {design} not sized; {', '.join(never)} cannot be judged yet "
              f"({solver.NOT_EVALUATED[never[0]]}); add --accept-unmet {' '.join([*accept, *never])} to write the "
              f"best sizes with {'it' if len(never) == 1 else 'them'} marked unmet", file=sys.stderr)
        return 1
    found = solver.Solver(design_spec, root / "tables", root / characterise.TABLE, jobs, spec_path).solve(accept)
    for row in found.rows:
        print(solver.row_line(row))
    if found.refused:
        rows = [name for name in solver.ROWS if name in found.refused or name in accept]
        print(f"kealdosizer: {design} not sized; unmet rows not accepted: {', '.join(found.refused)}; rerun with "
              f"--accept-unmet {' '.join(rows)} to write the best sizes with these rows marked unmet, or see "
              f"doc/dldo10m/sizing.md for what each row needs", file=sys.stderr)
        return 1
    out = root / "build" / design
    solver.write(found, out)
    print(f"M1 {found.sizes['m1_fingers']} fingers of {solver.FINGER_UM:g} um, C_C {found.sizes['mim_units']} units; "
          f"{found.evaluations} loop-model evaluations in {found.seconds:.0f} s"
          + (f"; written with unmet rows {', '.join(found.unmet)}" if found.unmet else ""))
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


def loop_design(args, root):
    """The stage and control settings that the loop command starts from: the sized design if there is one."""
    path = Path(args.sizes) if args.sizes else root / "build" / "dldo10m" / "sizes.json"
    point = (args.process, float(args.temperature), float(args.vin))
    if args.first_cut or (not args.sizes and not path.is_file()):
        return loop.Stage(*point), dict(FIRST_CUT_LOOP), {}, "the first-cut stage"
    table = sizes.load(path)
    try:
        fingers, units, control = table["m1_fingers"], table["mim_units"], dict(table["control"])
        length = table["power_stage"]["m1_length_um"]
        chosen = {f"{bound}_bias_a": table["comparators"][bound]["bias_a"] for bound in ("low", "high")}
    except (KeyError, TypeError) as error:
        raise sizes.SizesError(f"{path}: not written by kealdosizer size ({error} missing)") from error
    design = spec.load(root / "specs" / f"{path.parent.name}.yaml")
    stage = solver.stage_for(point, fingers, units, length, design.output.load_capacitance_f)
    return stage, control, chosen, str(path)


def load_step(args, root=Path(".")):
    number = coupling.spice_number
    stage, settings, chosen, source = loop_design(args, root)
    given = dict(law=args.law, alpha=args.alpha and float(args.alpha), large_current_a=args.large and number(args.large),
                 small_current_a=args.small and number(args.small),
                 turn_off_delay_s=args.turn_off and number(args.turn_off))
    settings.update({key: value for key, value in given.items() if value is not None})
    try:
        if args.delay == "measured":
            control = loop.measured_control(stage.process, stage.temperature_c, stage.vin_v,
                                            table=root / characterise.TABLE, **chosen, **settings)
        else:
            control = loop.Control(comparator_delay_s=number(args.delay), **settings)
        model = loop.Loop(Tables(root / "tables"), stage, control)
        start, duration = 20e-9, number(args.duration)
        trace = model.simulate(loop.Load.step(number(args.low), number(args.high), start), duration)
        figures = loop.step_figures(trace, control, start, duration)
    except loop.LoopError as error:
        message = str(error)
        for name, flag in LOOP_FLAGS.items():
            message = message.replace(name, flag)
        raise loop.LoopError(message) from error
    print(f"design = {source}, M1 {stage.m1_width_um:g} um, C_C {stage.mim_f * 1e12:.2f} pF, {control.law}")
    print(f"comparator_delay_ns = {control.comparator_delay_s * 1e9:.3f}")
    if control.high_comparator_delay_s is not None:
        print(f"high_comparator_delay_ns = {control.high_comparator_delay_s * 1e9:.3f}")
    print(f"droop_mv = {figures.droop_v * 1e3:.3f}")
    print(f"valley_ns = {(figures.valley_s - start) * 1e9:.3f}")
    print(f"highest_after_valley_v = {figures.highest_after_valley_v:.5f}")
    print(f"opposite_margin_mv = {figures.opposite_margin_v * 1e3:.3f}")
    print(f"recovery_ns = {figures.recovery_s * 1e9:.3f}" if math.isfinite(figures.recovery_s) else "recovery_ns = never")
    print(f"reversals = {figures.reversals}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kealdosizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the netlists and layouts of a design into build/")
    command.add_argument("design")
    command = commands.add_parser("tables", help="sweep the devices in ngspice and write tables/")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    command = commands.add_parser("coupling", help="C_C/(C_C+C_G) of the extracted power stage at every corner")
    command.add_argument("design")
    command = commands.add_parser("characterise", help="run the cell benches of the CT comparator")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    command.add_argument("--spec", help="measure only the corner points of this specification that the table lacks")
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
    command.add_argument("--process", default="tt")
    command.add_argument("--temperature", default="125", help="Celsius")
    command.add_argument("--vin", default="1.8")
    command.add_argument("--sizes", help="sizes written by kealdosizer size (default: build/dldo10m/sizes.json "
                                          "where it exists, else the first-cut stage)")
    command.add_argument("--first-cut", action="store_true", help="the first-cut stage and law (b), not the sizes")
    command.add_argument("--law", choices=sorted(loop.LAWS), help="coarse law (default: that of the design)")
    command.add_argument("--alpha")
    command.add_argument("--large", help="large branch current")
    command.add_argument("--small", help="small branch current")
    command.add_argument("--delay", default="measured",
                         help="CT comparator delay, or 'measured' for the table that make characterise writes")
    command.add_argument("--turn-off", help="turn-off delay of the branches, or the detector lag of law (g)")
    command.add_argument("--low", default="0.1m", help="load before the step")
    command.add_argument("--high", default="10m", help="load after the step")
    command.add_argument("--duration", default="1u")
    args = parser.parse_args(argv)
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
            points = [(point.process, point.temperature_c, point.vin_v) for point in spec.load(args.spec).corner_points]
            added = characterise.characterise_points(Path("."), points, args.jobs)
            print(f"{len(added)} points added to {characterise.TABLE}" if added else
                  f"{characterise.TABLE} already holds every corner point of {args.spec}")
            return 0
        if args.command == "characterise":
            report = characterise.characterise(workers=args.jobs)
            print("\n".join(characterise.summary(report)))
            print(f"{len(report['runs'])} runs; build/dldo10m/ct_comparator.json and {characterise.TABLE} written")
            return 0
        report = build(args.design)
    except (OSError, KitError, LayoutError, ExportError, checks.CheckError, sizes.SizesError,
            spec.SpecError, yamlfile.YamlError, TableError, coupling.CouplingError, loop.LoopError,
            comparator.ComparatorError, characterise.CharacteriseError, study.StudyError,
            solver.SolverError) as error:
        print(f"kealdosizer: {error}", file=sys.stderr)
        return 1
    print(json.dumps(report, indent=1))
    return 0
