from dataclasses import dataclass

import numpy as np
import laygo2

from .. import kit

# laygo2 coordinates are integer nanometres, and every edge stays on the 5 nm manufacturing grid.
RESOLUTION = 5


def snap(value, step=RESOLUTION):
    return int(round(value / step)) * step


def snap_up(value, step=RESOLUTION):
    return int(-(-value // step)) * step


@dataclass(frozen=True)
class Cut:
    """A via layer with the least enclosure by either metal on the narrow sides and on the wide ones."""

    layer: str
    size: int
    space: int
    narrow: int
    wide: int


# Rule values from the kit's periphery rules, in nm. Some are kept above the rule where that costs nothing:
# the licon enclosure at the ends of a column, and capm's enclosure of via3.
RULES = {
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "tap_width": 410,
    "licon": 170,
    "licon_space": 170,
    "licon_gate_space": 55,
    "licon_diff_enclosure": 60,
    "licon_tap_enclosure": 120,
    "licon_poly_enclosure": 80,
    "licon_poly_diff_space": 235,
    "npc_licon_enclosure": 100,
    "implant_enclosure": 125,
    "nwell_enclosure": 180,
    "lvtn_enclosure": 180,
    "li_width": 170,
    "li_licon_enclosure": 80,
    "mcon": 170,
    "mcon_space": 190,
    "met1_mcon_enclosure": 60,
    "capm_space": 840,
    "capm_via3_enclosure": 200,
    "via3_capm_space": 140,
}

CUTS = {
    ("met1", "met2"): Cut("via", 150, 170, 55, 85),
    ("met2", "met3"): Cut("via2", 200, 200, 65, 85),
    ("met3", "met4"): Cut("via3", 200, 200, 65, 90),
}

METALS = ("met1", "met2", "met3", "met4")

# sheet resistance of the routing metals in ohm per square, typical values of the kit's extraction rules
SHEET_OHMS = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}


class Technology:
    """The project's SKY130 technology for laygo2: the kit's layer map, rules, grids and templates."""

    def __init__(self, layers=None):
        self.layers = layers if layers is not None else kit.layer_map()
        for name in ("diff", "tap", "poly", "licon1", "npc", "li1", "mcon", "met1", "via", "met2", "via2",
                     "met3", "via3", "met4", "capm", "nwell", "psdm", "nsdm", "lvtn"):
            if f"{name}.drawing" not in self.layers:
                raise kit.KitError(f"layer {name}.drawing is missing from the kit's layer map")
        self.rules = RULES
        self.cuts = CUTS

    @staticmethod
    def placement_grid(name, pitch_x, pitch_y):
        gx = laygo2.object.grid.OneDimGrid(name=f"{name}_x", scope=[0, int(pitch_x)], elements=[0])
        gy = laygo2.object.grid.OneDimGrid(name=f"{name}_y", scope=[0, int(pitch_y)], elements=[0])
        return laygo2.object.grid.PlacementGrid(name=name, vgrid=gx, hgrid=gy)

    def routing_grid(self, name, vertical, horizontal, vlayer, hlayer, vias):
        """A routing grid over one period of tracks.

        vertical and horizontal are lists of (centre, width) in nm over one period, and end with the
        period itself. vias maps (m, n) inside the period to a via template, or None where no cut is wanted.
        """
        (vperiod, vtracks), (hperiod, htracks) = vertical, horizontal
        CM = laygo2.object.grid.CircularMapping
        CMA = laygo2.object.grid.CircularMappingArray
        gv = laygo2.object.grid.OneDimGrid(name=f"{name}_v", scope=[0, vperiod], elements=[c for c, _ in vtracks])
        gh = laygo2.object.grid.OneDimGrid(name=f"{name}_h", scope=[0, hperiod], elements=[c for c, _ in htracks])
        vwidth = CM([w for _, w in vtracks])
        hwidth = CM([w for _, w in htracks])
        vext = CM([0 for _ in vtracks])
        hext = CM([0 for _ in htracks])
        viamap = CMA(
            elements=np.array([[vias.get((m, n)) for n in range(len(htracks))] for m in range(len(vtracks))],
                              dtype=object),
            dtype=object,
        )
        return laygo2.object.grid.RoutingGrid(
            name=name, vgrid=gv, hgrid=gh, vwidth=vwidth, hwidth=hwidth,
            vextension=vext, hextension=hext,
            vlayer=CM([[vlayer, "drawing"]] * len(vtracks), dtype=object),
            hlayer=CM([[hlayer, "drawing"]] * len(htracks), dtype=object),
            pin_vlayer=CM([[vlayer, "pin"]] * len(vtracks), dtype=object),
            pin_hlayer=CM([[hlayer, "pin"]] * len(htracks), dtype=object),
            viamap=viamap, primary_grid="vertical",
            xcolor=CM([None] * len(vtracks), dtype=object),
            ycolor=CM([None] * len(htracks), dtype=object),
            vextension0=vext, hextension0=hext,
        )
