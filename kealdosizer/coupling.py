import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .devices import TableError

POWER_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# The kit's passive corner goes with the process corner in the specification's
# table: ss with cap high, ff with cap low, tt with the nominal capacitor.
CAP_CORNERS = {"typ": "nom", "low": "low", "high": "high"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CouplingError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", str(text).strip().lower())
    if not match:
        raise CouplingError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


@dataclass(frozen=True)
class Finger:
    width_um: float
    length_um: float
    count: float = 1.0


@dataclass(frozen=True)
class Extracted:
    fingers: tuple
    capacitors: tuple
    wiring: dict
    path: str

    @property
    def m1_width_um(self):
        return sum(finger.width_um * finger.count for finger in self.fingers)


def _parameters(words, where):
    found = {}
    for word in words:
        name, _, value = word.partition("=")
        if not value:
            raise CouplingError(f"{where}: cannot read {word!r}")
        found[name.lower()] = spice_number(value)
    return found


def read_extracted(path, gate="G", output="VOUT", supply="VIN"):
    """M1 fingers, MIM units and wiring capacitance of the power stage as signoff extract writes it."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no extracted netlist; run signoff extract first")
    fingers, capacitors, wiring, inside = [], [], {}, False
    for number, line in enumerate(path.read_text().split("\n"), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside:
            raise CouplingError(f"{where}: a line outside the subcircuit: {line.strip()}")
        elif head.startswith("x"):
            model_index = max(index for index, word in enumerate(words) if "=" not in word)
            model, nodes = words[model_index], words[1:model_index]
            values = _parameters(words[model_index + 1:], where)
            if model in (POWER_DEVICE, CAPACITOR) and not {"w", "l"} <= set(values):
                raise CouplingError(f"{where}: an instance of {model} without w and l")
            if model == POWER_DEVICE and len(nodes) == 4:
                drain, node, source, bulk = nodes
                if node != gate or {drain, source} != {output, supply} or bulk != supply:
                    raise CouplingError(f"{where}: an M1 finger that is not wired gate {gate}, channel {supply} to {output}")
                fingers.append(Finger(values["w"], values["l"], values.get("m", 1.0)))
            elif model == CAPACITOR and len(nodes) == 2:
                capacitors.append((*nodes, values["w"], values["l"], values.get("m", 1.0)))
            else:
                raise CouplingError(f"{where}: an instance of {model} that the power stage does not hold")
        elif head.startswith("c") and len(words) == 4:
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + spice_number(words[3])
        else:
            raise CouplingError(f"{where}: cannot read {line.strip()!r}")
    if not fingers:
        raise CouplingError(f"{path}: no {POWER_DEVICE} finger on {gate}")
    if not any(gate in (a, b) and output in (a, b) for a, b, *_ in capacitors):
        raise CouplingError(f"{path}: no {CAPACITOR} unit from {gate} to {output}")
    if len({(finger.width_um, finger.length_um) for finger in fingers}) != 1:
        raise CouplingError(f"{path}: the M1 fingers differ in size")
    return Extracted(tuple(fingers), tuple(capacitors), wiring, str(path))


def read_corners(path):
    """The corners of the specification's verification table, with the MIM corner that each implies."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CouplingError(f"{path}: {error}") from error
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append((entry["name"], entry["process"], float(entry["temp"]), CAP_CORNERS[entry.get("cap", "typ")]))
        except (KeyError, TypeError, ValueError) as error:
            raise CouplingError(f"{path}: corner {entry.get('name', '?')} is incomplete or unknown ({error})") from error
    if not corners:
        raise CouplingError(f"{path}: no corners")
    rows = [row for row in table.get("spec", []) if row.get("name") == "coupling_efficiency"]
    if len(rows) != 1:
        raise CouplingError(f"{path}: no single coupling_efficiency row")
    at = rows[0].get("at", {})
    try:
        supplies = [float(value) for value in at["vdd"]]
        loads = [spice_number(value) for value in at["iload"]]
    except (KeyError, TypeError) as error:
        raise CouplingError(f"{path}: the coupling_efficiency row gives no vdd and iload lists") from error
    return corners, supplies, loads, float(rows[0]["min"])


def assertion(tables, stage, process, temperature_c, cap_corner, vin, load, vout):
    """C_C/(C_C+C_G) at one point, with C_C all capacitance from G to VOUT and C_G the rest of G's."""
    finger = stage.fingers[0]
    width = stage.m1_width_um
    vds = vin - vout
    if vds <= 0:
        raise CouplingError(f"VIN {vin} V does not lie above VOUT {vout} V")

    leakage = tables.off_current_per_um(POWER_DEVICE, process, temperature_c, finger.length_um, vds,
                                        width_um=finger.width_um)
    # Where M1 leaks more than the load with G at VIN, the bench parks G at VIN, and so does this.
    if leakage * width >= load:
        vgs = 0.0
    else:
        vgs = tables.vgs_for_current(POWER_DEVICE, process, temperature_c, finger.length_um, load / width, vds,
                                     width_um=finger.width_um)
    figures = tables.point(POWER_DEVICE, process, temperature_c, finger.length_um, vgs, vds,
                           width_um=finger.width_um)
    gate_total = figures["cgg_per_um"] * width
    gate_drain = figures["cgd_per_um"] * width

    area, offset = kit.mim_parameters(cap_corner)
    mim = sum(area * (w + offset) * (l + offset) * m for a, b, w, l, m in stage.capacitors if {a, b} == {"G", "VOUT"})
    other_mim = sum(area * (w + offset) * (l + offset) * m for a, b, w, l, m in stage.capacitors
                    if "G" in (a, b) and {a, b} != {"G", "VOUT"} and a != b)
    wiring_output = stage.wiring.get(frozenset(("G", "VOUT")), 0.0)
    wiring_rest = sum(value for pair, value in stage.wiring.items() if "G" in pair and pair != frozenset(("G", "VOUT")))

    coupling = mim + gate_drain + wiring_output
    rest = gate_total - gate_drain + wiring_rest + other_mim
    if min(mim, gate_total, coupling, rest) <= 0 or not math.isfinite(coupling + rest):
        raise CouplingError(f"capacitances that make no sense at {process} {temperature_c:g} C: "
                            f"C_C {coupling:.4g} F, C_G {rest:.4g} F")
    return {
        "process": process,
        "temperature_c": temperature_c,
        "cap_corner": cap_corner,
        "vin_v": vin,
        "load_a": load,
        "gate_v": vin - vgs,
        "cc_f": coupling,
        "cg_f": rest,
        "mim_f": mim,
        "efficiency": coupling / (coupling + rest),
        "mim_only": mim / (mim + gate_total + wiring_output + wiring_rest + other_mim),
    }


def worst(points):
    if not points:
        raise CouplingError("no points to pick the worst from")
    return min(points, key=lambda point: point["efficiency"])


def evaluate(tables, stage, limits_path, vout):
    corners, supplies, loads, minimum = read_corners(limits_path)
    points = []
    for name, process, temperature, cap_corner in corners:
        for vin in supplies:
            for load in loads:
                try:
                    point = assertion(tables, stage, process, temperature, cap_corner, vin, load, vout)
                except TableError as error:
                    raise CouplingError(f"{name}, VIN {vin:g} V, {load:g} A: {error}") from error
                points.append({"corner": name, **point})
    return points, worst(points), minimum
