import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, yamlfile


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class PowerStage:
    m1_length_um: float
    finger_width_um: float
    fingers: int
    unit_side_um: float
    units: int
    rows: int
    columns: int

    @property
    def m1_width_um(self):
        return self.finger_width_um * self.fingers

    @property
    def slots(self):
        return self.rows * self.columns

    def unit_capacitance(self, corner="nom"):
        area, offset = kit.mim_parameters(corner)
        return area * (self.unit_side_um + offset) ** 2

    def cc_farad(self, corner="nom"):
        return self.units * self.unit_capacitance(corner)


def _number(table, key, where):
    if key not in table:
        raise SizesError(f"{where}: missing key {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: {key!r} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizesError(f"{where}: {key!r} must be positive, not {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    try:
        data = yamlfile.load(path)
    except yamlfile.YamlError as error:
        raise SizesError(str(error)) from error
    if not isinstance(data, dict) or not isinstance(data.get("power_stage"), dict):
        raise SizesError(f"{path}: missing table 'power_stage'")
    return data


def spec_entry(spec_path, root=Path(".")):
    """The spec key of sizes.json: the specification's path, relative to the project root where it lies inside it,
    and the SHA-256 of its bytes."""
    spec_path = Path(spec_path)
    try:
        shown = spec_path.resolve().relative_to(Path(root).resolve())
    except ValueError:
        shown = spec_path.resolve()
    return {"path": shown.as_posix(), "sha256": hashlib.sha256(spec_path.read_bytes()).hexdigest()}


def sized_spec(table, sizes_path, root=Path(".")):
    """The path of the specification that sizes_path records, refused where the file's bytes no longer match the
    SHA-256 recorded with it or the record is missing or garbled."""
    design = Path(sizes_path).parent.name
    entry = table.get("spec")
    anew = f"size the design again with `kealdosizer size {design} --spec PATH`"
    if entry is None:
        raise SizesError(f"{sizes_path} records no specification (no key 'spec'), since it was written before "
                         f"kealdosizer size recorded one; {anew}")
    if not (isinstance(entry, dict) and isinstance(entry.get("path"), str) and entry["path"].strip()
            and isinstance(entry.get("sha256"), str) and re.fullmatch(r"[0-9a-f]{64}", entry["sha256"])):
        raise SizesError(f"{sizes_path}: the key 'spec' is garbled ({entry!r}), not a path and a SHA-256; {anew}")
    shown = entry["path"]
    path = Path(shown) if Path(shown).is_absolute() else Path(root) / shown
    again = f"size the design again with `kealdosizer size {design} --spec {shown}`"
    try:
        found = hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise SizesError(f"{sizes_path} was sized from {shown}, which cannot be read ({error.strerror or error}); "
                         f"{anew}") from error
    if found != entry["sha256"]:
        raise SizesError(f"{shown} has changed since {sizes_path} was sized from it; {again}")
    return path


def plan_power_stage(table, finger_width_um=10.0, unit_side_um=25.0, where="power_stage"):
    length = _number(table, "m1_length_um", where)
    width = _number(table, "m1_width_um", where)
    cc = _number(table, "cc_farad", where)
    if length < 0.35:
        raise SizesError(f"{where}: m1_length_um {length} is below the 0.35 um minimum of pfet_01v8_lvt")
    if not 10.0 <= finger_width_um <= 100.0:
        raise SizesError(f"finger width {finger_width_um} um is outside 10 to 100 um")
    if not 2.0 <= unit_side_um <= 30.0:
        raise SizesError(f"MIM unit side {unit_side_um} um is outside the 2 to 30 um of cap_mim_m3_1")

    fingers = round(width / finger_width_um)
    if fingers < 1 or abs(fingers * finger_width_um - width) > 0.001 * width:
        raise SizesError(f"{where}: m1_width_um {width} is not a whole number of {finger_width_um} um fingers")

    stage = PowerStage(length, finger_width_um, fingers, unit_side_um, 1, 1, 1)
    rows, columns = array_shape(cc / stage.unit_capacitance())
    return PowerStage(length, finger_width_um, fingers, unit_side_um, rows * columns, rows, columns)


def array_shape(units):
    """Rows and columns of a full C_C array nearest to units, with at least two columns and at most 2:1."""
    if not math.isfinite(units) or units <= 0:
        raise SizesError(f"C_C needs a positive number of units, not {units}")
    best = None
    for columns in range(2, max(2, math.ceil(math.sqrt(2 * units))) + 1):
        for rows in range(max(1, math.ceil(columns / 2)), 2 * columns + 1):
            key = (abs(rows * columns - units), abs(rows - columns), -columns)
            if best is None or key < best[0]:
                best = (key, rows, columns)
    return best[1], best[2]
