import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass


KIT = "sky130"
VARIANT = "sky130A"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / VARIANT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def model_library():
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


def layer_map(path=None):
    """Map 'layer.purpose' names to (layer, datatype) from the kit's KLayout layer properties."""
    path = Path(path) if path else pdk_root() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise KitError(f"layer map {path} is missing")
    layers = {}
    for name, purpose, layer, datatype in re.findall(
        r"<name>\s*([\w.]+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>", path.read_text()
    ):
        layers[f"{name}.{purpose}"] = (int(layer), int(datatype))
    if not layers:
        raise KitError(f"no layers read from {path}")
    return layers


def mim_parameters(corner="nom"):
    """Area capacitance (F/um2) and width offset (um) of cap_mim_m3_1 at corner nom, low or high."""
    if corner not in ("nom", "low", "high"):
        raise KitError(f"unknown capacitor corner {corner!r}")
    path = pdk_root() / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{corner}.spice"
    if not path.is_file():
        raise KitError(f"capacitor parameters {path} are missing")
    text = path.read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(
            rf"\.param\s+{key}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", text
        )
        if not match:
            raise KitError(f"{key} not found in {path}")
        values[key] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6
