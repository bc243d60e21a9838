import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, yamlfile
from .coupling import read_corners

BENCHES = Path("benches") / "dldo10m" / "ct_comparator"
SLOPES = (5e6, 20e6, 50e6)
SUPPLIES = (1.2, 1.8)
BOUND = 0.975
BUDGET_A = 4e-6
BUDGET_BIASES = (0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6, 0.6e-6)
SWEEP_FACTORS = (0.5, 1.0, 2.0, 4.0)
INTERLEAVE_S = 2e-6
TABLE = Path("tables") / "ct_comparator.yaml"
FIGURE = re.compile(r"^figure ([\w.+-]+) (\S+)\s*$")


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    process: str
    temperature_c: float
    vin: float
    bias: float
    values: tuple = ()

    def deck(self, root, netlist):
        template = (root / BENCHES / f"{self.bench}.sp").read_text()
        title, body = template.split("\n", 1)
        values = {"vin": self.vin, "bias": self.bias, "ref": BOUND, **dict(self.values)}
        common = (root / BENCHES / "common.spice").read_text()
        try:
            text = "\n".join([
                f"{title.format(**values)}, {self.process}, {self.temperature_c:g} C, VIN {self.vin:g} V",
                f".lib {kit.model_library()} {self.process}",
                f".temp {self.temperature_c:g}",
                f".include {netlist}",
                common.format(**values),
                body.format(**values),
            ])
        except KeyError as error:
            raise CharacteriseError(f"{self.bench}.sp needs the value {error}") from error
        return text


def run(root, netlist, work, job):
    folder = work / job.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "bench.sp").write_text(job.deck(root, netlist))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CharacteriseError("ngspice is not on PATH")
    done = subprocess.run([ngspice, "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "bench.out").write_text(log)
    # A failed measure is left to the deck, which checks each one it needs and says so with its own error.
    errors = [line.strip() for line in log.split("\n")
              if re.match(r"\s*(error|fatal)", line, re.I) and not re.match(r"\s*error: measure\s", line, re.I)]
    if done.returncode != 0 or errors or "bench done" not in done.stdout:
        raise CharacteriseError(f"{folder}: ngspice failed: {'; '.join(errors[:3]) or 'see bench.out'}")
    return job, parse_figures(done.stdout, folder)


def parse_figures(text, where):
    """The 'figure NAME VALUE' lines of a run. A line that does not read, or none at all, is an error."""
    figures = {}
    for line in (line for line in text.split("\n") if line.startswith("figure")):
        match = FIGURE.match(line)
        if not match:
            raise CharacteriseError(f"{where}: cannot read {line!r}")
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise CharacteriseError(f"{where}: cannot read figure {name} = {value}") from error
        if not math.isfinite(figures[name]):
            raise CharacteriseError(f"{where}: figure {name} is not finite")
    if not figures:
        raise CharacteriseError(f"{where}: no figures")
    return figures


def run_all(root, netlist, work, jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(root, netlist, work, job), jobs))


def budget_bias(results, budget=BUDGET_A):
    """The largest bias whose resting current at ff_hot, VIN 1.8 V, stays within the budget, interpolated."""
    points = sorted((job.bias, -figures["resting_a"]) for job, figures in results)
    if not points or any(current <= 0 for _, current in points):
        raise CharacteriseError("the budget runs gave no positive resting current")
    if points[0][1] > budget:
        return points[0][0], False
    for (low_bias, low), (high_bias, high) in zip(points, points[1:]):
        if low <= budget <= high:
            return low_bias + (budget - low) * (high_bias - low_bias) / (high - low), True
    return points[-1][0], True


def corners(root):
    found, _, _, _ = read_corners(root / "signoff" / "dldo10m.limits.toml")
    return [(name, process, temperature) for name, process, temperature, _ in found]


def plan(root, bias):
    jobs = []
    slopes = " ".join(f"{slope:g}" for slope in SLOPES)
    for name, process, temperature in corners(root):
        for vin in SUPPLIES:
            tag = f"{name}_{vin:g}"
            jobs.append(Run(f"delay_{tag}", "delay", process, temperature, vin, bias, (("slopes", slopes),)))
            for held, kind in ((BOUND - 5e-3, "outside"), (BOUND + 5e-3, "inside")):
                jobs.append(Run(f"handover_{kind}_{tag}", "handover", process, temperature, vin, bias,
                                (("held", held),)))
    for name, process, temperature in corners(root):
        if process == "ss":
            for factor in SWEEP_FACTORS:
                jobs.append(Run(f"sweep_{name}_{factor:g}", "delay", process, temperature, 1.2, bias * factor,
                                (("slopes", slopes),)))
    for name, process, temperature in corners(root):
        if name == "ff_hot":
            for vin in SUPPLIES:
                hold_end = 221e-9 + INTERLEAVE_S
                values = (("inside", BOUND + 5e-3), ("hold_end", f"{hold_end:.6g}"),
                          ("step_start", f"{hold_end + 1e-9:.6g}"), ("step_top", BOUND + 15e-3),
                          ("stop", f"{hold_end + 50e-9:.6g}"))
                jobs.append(Run(f"hold_{name}_{vin:g}", "hold", process, temperature, vin, bias, values))
        if name in ("ff_hot", "ss_cold"):
            for vin in SUPPLIES:
                for top, kind in ((0.4, "down"), (vin, "up")):
                    jobs.append(Run(f"step_{kind}_{name}_{vin:g}", "step", process, temperature, vin, bias,
                                    (("top", top), ("step", f"{top - 1.0:+.2f}"))))
    return jobs


def characterise(root=Path("."), workers=None):
    root = Path(root)
    netlist = (root / "build" / "dldo10m" / "netlist" / "ct_comparator.spice").resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist} is missing; run make first")
    work = root / "build" / "characterise" / "ct_comparator"
    workers = workers or os.cpu_count() or 1
    hot = [(name, process, temperature) for name, process, temperature in corners(root) if name == "ff_hot"][0]
    budget_runs = [Run(f"budget_{bias * 1e9:g}n", "current", hot[1], hot[2], 1.8, bias) for bias in BUDGET_BIASES]
    bias, within = budget_bias(run_all(root, netlist, work, budget_runs, workers))
    bias = round(bias, 10)
    results = run_all(root, netlist, work, plan(root, bias), workers)
    report = {"bias_a": bias, "bias_within_budget": within, "budget_a": BUDGET_A,
              "runs": {job.name: {"process": job.process, "temperature_c": job.temperature_c, "vin": job.vin,
                                  "bias_a": job.bias, **figures} for job, figures in results}}
    out = root / "build" / "dldo10m"
    out.mkdir(parents=True, exist_ok=True)
    (out / "ct_comparator.json").write_text(json.dumps(report, indent=1) + "\n")
    write_table(root / TABLE, report)
    return report


def write_table(path, report):
    """The delay and resting current at each corner and VIN, for the loop model and the solver."""
    lines = ["# Generated by `make characterise` (kealdosizer.characterise) from the ct_comparator benches; do not edit.",
             f"bias_a: {report['bias_a']:.4g}", f"bias_within_budget: {str(report['bias_within_budget']).lower()}",
             "points:"]
    for name, run_ in report["runs"].items():
        if not name.startswith("delay_"):
            continue
        delays = {key: value for key, value in run_.items() if key.startswith("delay_")}
        missed = [key for key in run_ if key.startswith("missed_")]
        lines.append(f"  - corner: {name[len('delay_'):].rsplit('_', 1)[0]}")
        lines.append(f"    process: {run_['process']}")
        lines.append(f"    temperature_c: {run_['temperature_c']:g}")
        lines.append(f"    vin_v: {run_['vin']:g}")
        lines.append(f"    resting_current_a: {-run_['resting_a']:.4g}")
        for slope in SLOPES:
            edges = [delays.get(f"delay_{edge}_{slope:g}", math.inf) for edge in ("falling", "rising")]
            worst = max(edges)
            lines.append(f"    delay_s_at_{slope / 1e6:g}_mv_per_ns: {'.inf' if math.isinf(worst) else f'{worst:.4g}'}")
        if missed:
            lines.append(f"    missed: [{', '.join(sorted(missed))}]")
    path.write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class MeasuredComparator:
    delay_s: float
    resting_current_a: float


def measured(process, temperature_c, vin_v, slope_v_per_s=20e6, path=TABLE):
    """The measured delay (worse of the two edges) and resting current at a corner and VIN."""
    data = yamlfile.load(path)
    key = f"delay_s_at_{slope_v_per_s / 1e6:g}_mv_per_ns"
    if not isinstance(data, dict) or not isinstance(data.get("points"), list):
        raise CharacteriseError(f"{path}: no points")
    for point in data["points"]:
        if (point.get("process"), point.get("temperature_c"), point.get("vin_v")) == (process, temperature_c, vin_v):
            if key not in point:
                raise CharacteriseError(f"{path}: no delay at {slope_v_per_s:g} V/s")
            return MeasuredComparator(float(point[key]), float(point["resting_current_a"]))
    raise CharacteriseError(f"{path}: no point at {process}, {temperature_c:g} C, VIN {vin_v:g} V")


def measured_bias(path=TABLE):
    """The bias current that the table was measured with."""
    data = yamlfile.load(path)
    value = data.get("bias_a") if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1e-3:
        raise CharacteriseError(f"{path}: no bias_a")
    return float(value)
