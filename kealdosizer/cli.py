import argparse
import json
import sys
from pathlib import Path

import yaml

from . import netlist, sizes
from .kit import KitError
from .layout import checks
from .layout.export import ExportError
from .layout.templates import LayoutError


def build(design, root=Path(".")):
    spec_path = root / "specs" / f"{design}.yaml"
    sizes_path = root / "sizes" / f"{design}.yaml"
    spec = yaml.safe_load(spec_path.read_text())
    try:
        current = float(spec["load"]["max_a"])
    except (TypeError, KeyError, ValueError) as error:
        raise sizes.SizesError(f"{spec_path}: load.max_a is missing or not a number") from error

    stage = sizes.plan_power_stage(sizes.load(sizes_path)["power_stage"])
    out = root / "build" / design
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)

    text = netlist.power_stage(stage, source=str(sizes_path))
    (out / "netlist" / "power_stage.spice").write_text(text)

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kealdosizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the netlists and layouts of a design into build/")
    command.add_argument("design")
    args = parser.parse_args(argv)
    try:
        report = build(args.design)
    except (OSError, KitError, LayoutError, ExportError, checks.CheckError, sizes.SizesError,
            yaml.YAMLError) as error:
        print(f"kealdosizer: {error}", file=sys.stderr)
        return 1
    print(json.dumps(report, indent=1))
    return 0
