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

    cell_sizes = {"power_stage": (stage, str(sizes_path)),
                  "ct_comparator": (comparator.size(Tables(root / "tables")), "kealdosizer.sizing.comparator")}
    for cell, writer in netlist.CELLS.items():
        sized, source = cell_sizes[cell]
        (out / "netlist" / f"{cell}.spice").write_text(writer(sized, source=source))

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
    design_spec = spec.load(spec_path or root / "specs" / f"{design}.yaml")
    if design_spec.block != design:
        raise solver.SolverError(f"the specification is of {design_spec.block}, not {design}")
    found = solver.Solver(design_spec, root / "tables", root / characterise.TABLE, jobs).solve(accept)
    for row in found.rows:
        print(solver.row_line(row))
    if found.refused:
        print(f"kealdosizer: {design} not sized; unmet rows not accepted: {', '.join(found.refused)}", file=sys.stderr)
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


def load_step(args, root=Path(".")):
    number = coupling.spice_number
    stage = loop.Stage(args.process, float(args.temperature), float(args.vin))
    settings = dict(law=args.law, alpha=float(args.alpha), large_current_a=number(args.large),
                    small_current_a=number(args.small), turn_off_delay_s=number(args.turn_off))
    if args.delay == "measured":
        control = loop.measured_control(args.process, float(args.temperature), float(args.vin),
                                        table=root / characterise.TABLE, **settings)
    else:
        control = loop.Control(comparator_delay_s=number(args.delay), **settings)
    print(f"comparator_delay_ns = {control.comparator_delay_s * 1e9:.3f}")
    model = loop.Loop(Tables(root / "tables"), stage, control)
    start, duration = 20e-9, number(args.duration)
    trace = model.simulate(loop.Load.step(number(args.low), number(args.high), start), duration)
    figures = loop.step_figures(trace, control, start, duration)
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
    command.add_argument("--temperature", default="27", help="Celsius")
    command.add_argument("--vin", default="1.8")
    command.add_argument("--law", default="valley", choices=sorted(loop.LAWS))
    command.add_argument("--alpha", default="1")
    command.add_argument("--large", default="3m", help="large branch current")
    command.add_argument("--small", default="50u", help="small branch current")
    command.add_argument("--delay", default="measured",
                         help="CT comparator delay, or 'measured' for the table that make characterise writes")
    command.add_argument("--turn-off", default="0", help="turn-off delay of the branches")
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
        if args.command == "characterise":
            report = characterise.characterise(workers=args.jobs)
            print(f"{len(report['runs'])} runs at a bias of {report['bias_a'] * 1e9:.0f} nA; "
                  f"build/dldo10m/ct_comparator.json and {characterise.TABLE} written")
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
