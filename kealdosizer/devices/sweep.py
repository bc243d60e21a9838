import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, yamlfile
from .errors import TableError
from .tables import QUANTITIES, table_name, write_table


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    widths_um: tuple
    lengths_um: tuple

    @property
    def sign(self):
        return 1 if self.polarity == "n" else -1


@dataclass(frozen=True)
class Plan:
    devices: tuple
    corners: tuple
    temperatures_c: tuple
    vgs_v: tuple
    vds_v: tuple
    vsb_v: tuple
    frequency_hz: float
    source: str = "tables/sweep.yaml"

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise TableError(f"device {name!r} is not in the sweep ({', '.join(d.name for d in self.devices)})")

    def jobs(self):
        return [(device, width, corner, temperature) for device in self.devices for width in device.widths_um
                for corner in self.corners for temperature in self.temperatures_c]


def _numbers(value, where, count=None):
    values = value if isinstance(value, list) else None
    if values is None or not values or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values):
        raise TableError(f"{where} must be a list of numbers, not {value!r}")
    if any(not math.isfinite(v) for v in values) or sorted(set(values)) != values:
        raise TableError(f"{where} must rise strictly, not {value!r}")
    if count and len(values) < count:
        raise TableError(f"{where} needs at least {count} points")
    return tuple(float(v) for v in values)


def grid(table, where):
    if not isinstance(table, dict) or set(table) != {"start", "stop", "step"}:
        raise TableError(f"{where} must give start, stop and step")
    start, stop, step = (table[key] for key in ("start", "stop", "step"))
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in (start, stop, step)):
        raise TableError(f"{where}: start, stop and step must be numbers")
    if step <= 0 or stop <= start:
        raise TableError(f"{where}: needs 0 < step and start < stop")
    count = round((stop - start) / step) + 1
    if abs(start + (count - 1) * step - stop) > 1e-9:
        raise TableError(f"{where}: stop is not a whole number of steps from start")
    return tuple(round(start + k * step, 9) for k in range(count))


def read_plan(path):
    path = Path(path)
    try:
        data = yamlfile.load(path)
    except yamlfile.YamlError as error:
        raise TableError(str(error)) from error
    keys = {"devices", "corners", "temperatures_c", "vgs_v", "vds_v", "vsb_v", "frequency_hz"}
    if not isinstance(data, dict) or set(data) != keys:
        raise TableError(f"{path}: needs exactly the keys {', '.join(sorted(keys))}")

    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise TableError(f"{path}: devices must be a table of model names")
    devices = []
    for name, entry in data["devices"].items():
        where = f"{path}: devices.{name}"
        if not isinstance(entry, dict) or set(entry) != {"polarity", "widths_um", "lengths_um"}:
            raise TableError(f"{where} needs polarity, widths_um and lengths_um")
        if entry["polarity"] not in ("n", "p"):
            raise TableError(f"{where}.polarity must be n or p")
        widths = _numbers(entry["widths_um"], f"{where}.widths_um")
        devices.append(Device(name, entry["polarity"], widths, _numbers(entry["lengths_um"], f"{where}.lengths_um", 2)))

    corners = data["corners"]
    if not isinstance(corners, list) or not corners or not set(corners) <= {"tt", "ss", "ff", "sf", "fs"}:
        raise TableError(f"{path}: corners must be a list of tt, ss, ff, sf and fs")
    vgs = grid(data["vgs_v"], f"{path}: vgs_v")
    if vgs[0] != 0:
        raise TableError(f"{path}: vgs_v must start at 0, where the off current is read")
    return Plan(
        devices=tuple(devices),
        corners=tuple(corners),
        temperatures_c=_numbers(data["temperatures_c"], f"{path}: temperatures_c"),
        vgs_v=vgs,
        vds_v=_numbers(data["vds_v"], f"{path}: vds_v", 4),
        vsb_v=_numbers(data["vsb_v"], f"{path}: vsb_v", 2),
        frequency_hz=_numbers([data["frequency_hz"]], f"{path}: frequency_hz")[0],
        source=str(path),
    )


def _volts(value):
    return f"{value + 0.0:.9g}"


def deck(plan, device, width, corner, temperature, models):
    sign = device.sign
    lines = [f"{device.name}, W {width:g} um, at {corner}, {temperature:g} C", f".lib {models} {corner}", f".temp {temperature:g}",
             ".option gmin=1e-18 abstol=1e-18", "vg g 0 dc 0", "vd d 0 dc 0", "vb b 0 dc 0"]

    # Three copies of each length: A takes the small signal on its gate, B on its drain, C on its bulk.
    for index, length in enumerate(device.lengths_um):
        size = f"{device.name} w={width:g} l={length:g}"
        lines += [
            f"xa{index} da{index} ga{index} 0 b {size}", f"vga{index} ga{index} g dc 0 ac 1", f"vda{index} da{index} d dc 0",
            f"xb{index} db{index} gb{index} 0 b {size}", f"vgb{index} gb{index} g dc 0", f"vdb{index} db{index} d dc 0 ac 1",
            f"xc{index} dc{index} gc{index} 0 bc{index} {size}", f"vgc{index} gc{index} g dc 0",
            f"vdc{index} dc{index} d dc 0", f"vbc{index} bc{index} b dc 0 ac 1",
        ]

    count = len(plan.vgs_v)
    step = plan.vgs_v[1] - plan.vgs_v[0]
    per_length = [f"{name}{index}" for index in range(len(device.lengths_um)) for name in ("gm", "gds", "cgg", "cgd", "cgb")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"let vgs = vector({count}) * {step:.9g} + {plan.vgs_v[0]:.9g}",
              f"let omega = 2 * pi * {plan.frequency_hz:.9g}"]
    lines += [f"let {name} = vector({count})" for name in per_length]

    for bulk_index, vsb in enumerate(plan.vsb_v):
        lines.append(f"alter vb dc = {_volts(-sign * vsb)}")
        for drain_index, vds in enumerate(plan.vds_v):
            tag = f"{bulk_index}_{drain_index}"
            currents = " ".join(f"i(vda{index})" for index in range(len(device.lengths_um)))
            lines += [
                f"alter vd dc = {_volts(sign * vds)}",
                f"dc vg {_volts(sign * plan.vgs_v[0])} {_volts(sign * plan.vgs_v[-1])} {_volts(sign * step)}",
                f"wrdata dc_{tag}.txt {currents}",
                "destroy",
                "let k = 0",
                f"while k < {count}",
                f"  let v = {sign} * vgs[k]",
                "  alter vg dc = $&v",
                f"  ac lin 1 {plan.frequency_hz:.9g} {plan.frequency_hz:.9g}",
            ]
            for index in range(len(device.lengths_um)):
                lines += [
                    f"  let gm{index}[k] = -real(vda{index}#branch)",
                    f"  let gds{index}[k] = -real(vdb{index}#branch)",
                    f"  let cgg{index}[k] = -imag(vga{index}#branch) / omega",
                    f"  let cgd{index}[k] = imag(vgb{index}#branch) / omega",
                    f"  let cgb{index}[k] = imag(vgc{index}#branch) / omega",
                ]
            lines += ["  destroy", "  let k = k + 1", "end", "setplot const", "setscale vgs",
                      f"wrdata ac_{tag}.txt {' '.join(per_length)}"]
    lines += ["echo sweep done", ".endc", ".end", ""]
    return "\n".join(lines)


def _columns(path, names, count):
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or error}") from error
    header, rows = lines[0].split(), [line.split() for line in lines[1:] if line.strip()]
    if header[1:] != names or len(rows) != count or any(len(row) != len(header) for row in rows):
        raise TableError(f"{path}: expected {count} rows of {['scale', *names]}, found {len(rows)} rows of {header}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: {error}") from error
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: holds a value that is not finite")
    return values


def collect(plan, device, folder):
    count, lengths = len(plan.vgs_v), len(device.lengths_um)
    shape = (lengths, count, len(plan.vds_v), len(plan.vsb_v))
    data = {name: np.zeros(shape) for name in QUANTITIES}
    expected = np.array(plan.vgs_v)
    for bulk_index in range(len(plan.vsb_v)):
        for drain_index in range(len(plan.vds_v)):
            tag = f"{bulk_index}_{drain_index}"
            currents = _columns(folder / f"dc_{tag}.txt", [f"i(vda{index})" for index in range(lengths)], count)
            names = [f"{name}{index}" for index in range(lengths) for name in ("gm", "gds", "cgg", "cgd", "cgb")]
            small = _columns(folder / f"ac_{tag}.txt", names, count)
            if not np.allclose(device.sign * currents[:, 0], expected, atol=1e-6) or not np.allclose(small[:, 0], expected, atol=1e-6):
                raise TableError(f"{folder}: the gate sweep of {tag} does not follow {plan.source}")
            for index in range(lengths):
                at = (index, slice(None), drain_index, bulk_index)
                data["ID"][at] = -device.sign * currents[:, 1 + index]
                gm, gds, cgg, cgd, cgb = (small[:, 1 + 5 * index + offset] for offset in range(5))
                data["GM"][at], data["GDS"][at], data["CGG"][at], data["CGD"][at] = gm, gds, cgg, cgd
                data["CGS"][at] = cgg - cgd - cgb
    return data


def run_job(plan, device, width, corner, temperature, out, work):
    folder = Path(work) / table_name(device.name, width, corner, temperature).removesuffix(".mat")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(plan, device, width, corner, temperature, kit.model_library()))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise TableError("ngspice is not on PATH")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "sweep.out").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if line.lower().lstrip().startswith(("error", "fatal")) or "could not find a valid modelname" in line]
    if done.returncode != 0 or bad or "sweep done" not in done.stdout:
        raise TableError(f"{folder}: ngspice failed ({done.returncode}): {'; '.join(bad[:3]) or 'see sweep.out'}")

    data = collect(plan, device, folder)
    path = Path(out) / table_name(device.name, width, corner, temperature)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_table(path, plan, device, width, corner, temperature, data)
    return path


def run(plan, out, work, jobs=None):
    Path(out).mkdir(parents=True, exist_ok=True)
    jobs = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_job, plan, *job, out, work) for job in plan.jobs()]
        return [future.result() for future in futures]
