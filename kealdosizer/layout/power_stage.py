from dataclasses import dataclass

import laygo2

from .export import GdsExporter
from .technology import RESOLUTION, RULES, SHEET_OHMS, Technology, snap, snap_up
from .templates import LayoutError, PmosArray, ViaStack, template, templates

@dataclass(frozen=True)
class StrapRules:
    """Current and drop that the VIN and VOUT straps are sized for."""

    current_a: float
    drop_v: float = 3e-3
    current_density_a_per_um: float = 1e-3


def strap_width(length_nm, current_a, drop_v, sheet_ohms, density):
    """Width in nm for a strap fed at one end whose load is spread evenly along it."""
    by_drop = sheet_ohms * (length_nm / 1000.0) * current_a / (2.0 * drop_v)
    by_density = current_a / density
    return snap_up(1000.0 * max(by_drop, by_density))


class PowerStageLayout:
    """M1 over the C_C array: VIN on a met3 comb at the top, VOUT on a met3 comb that joins the MIM bottom plate."""

    unit_gap = 1200
    dummy_depth = 5000
    landing_gap = 500
    landing_width = 800
    plate_margin = 1600
    ring_gap = 1000
    dummy_inset = 500
    gate_strap = 800
    met2_straps = 6
    met2_gap = 400
    met3_strap_min = 2000
    bus_gap = 2000

    def __init__(self, stage, straps, technology=None):
        if self.unit_gap < RULES["capm_space"] or self.landing_gap < RULES["via3_capm_space"]:
            raise LayoutError("C_C array spacing is below the capm rules")
        self.stage = stage
        self.straps = straps
        self.tech = technology or Technology()
        self.templates = templates()
        self.design = laygo2.object.database.Design(name="power_stage", libname="kealdosizer")
        self.report = {}

    def _place(self, name, template, params, x, y, transform="R0"):
        grid = Technology.placement_grid("fine", RESOLUTION, RESOLUTION)
        instance = self.templates[template].generate(name=name, params=params, transform=transform)
        if x % RESOLUTION or y % RESOLUTION:
            raise LayoutError(f"{name} placed off the {RESOLUTION} nm grid")
        return self.design.place(instance, grid, mn=[x // RESOLUTION, y // RESOLUTION])

    def _rect(self, layer, x0, y0, x1, y1):
        rect = laygo2.object.Rect(xy=[[snap(x0), snap(y0)], [snap(x1), snap(y1)]], layer=[layer, "drawing"])
        self.design.append(rect)
        return rect

    def _port(self, name, layer, box):
        x0, y0, x1, y1 = box
        self.design.append(laygo2.object.Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=name, name=name))

    def build(self):
        capacitor = self._capacitor_array()
        device = self._power_device(capacitor)
        self._gate_route(capacitor, device)
        self._guard_ring(capacitor)
        return self.design

    # C_C: active units, edge dummies, common met3 plate, met4 gate plate
    def _capacitor_array(self):
        stage, gap, depth = self.stage, self.unit_gap, self.dummy_depth
        side = snap(stage.unit_side_um * 1000)
        pitch = side + gap
        rows, columns = stage.rows, stage.columns
        if columns < 2:
            raise LayoutError("the C_C array needs at least two columns for the gate entry")
        grid = Technology.placement_grid("units", pitch, pitch)

        if rows * columns != stage.units:
            raise LayoutError(f"{stage.units} C_C units do not fill {rows} rows of {columns}")
        for row in range(rows):
            for column in range(columns):
                instance = self.templates["mim_unit"].generate(
                    name=f"CC_{row}_{column}", params={"width": side, "height": side, "inset": 0})
                self.design.place(instance, grid, mn=[column, row])
        width = columns * pitch - gap
        height = rows * pitch - gap

        # edge dummies, top plate tied to the bottom plate beside each one
        edges = []
        for column in range(columns):
            x = column * pitch
            edges.append(((x, -gap - depth, x + side, -gap), "down"))
            edges.append(((x, height + gap, x + side, height + gap + depth), "up"))
        for row in range(rows):
            y = row * pitch
            edges.append(((-gap - depth, y, -gap, y + side), "left"))
            edges.append(((width + gap, y, width + gap + depth, y + side), "right"))
        for x in (-gap - depth, width + gap):
            for y, side_name in ((-gap - depth, "down"), (height + gap, "up")):
                edges.append(((x, y, x + depth, y + depth), side_name))
        for index, (box, outward) in enumerate(edges):
            self._dummy(index, box, outward)

        reach = gap + depth + self.plate_margin
        plate = (-reach, -reach, width + reach, height + reach)
        self._rect("met3", *plate)
        self._rect("met4", 0, 0, width, height)
        capm_box = (-gap - depth, -gap - depth, width + gap + depth, height + gap + depth)
        return {"plate": plate, "active": (0, 0, width, height), "capm": capm_box, "pitch": pitch,
                "entry_x": (columns // 2) * pitch - gap // 2}

    def _dummy(self, index, box, outward):
        x0, y0, x1, y1 = box
        unit = self.templates["mim_unit"].generate(
            name=f"DUMMY_{index}", params={"width": x1 - x0, "height": y1 - y0, "inset": self.dummy_inset})
        self.design.place(unit, Technology.placement_grid("fine", RESOLUTION, RESOLUTION),
                          mn=[x0 // RESOLUTION, y0 // RESOLUTION])
        inset, near, far = self.dummy_inset, self.landing_gap, self.landing_gap + self.landing_width
        if outward == "up":
            metal, landing = (x0 + inset, y1 - inset - 400, x1 - inset, y1 + far), (x0 + inset, y1 + near, x1 - inset, y1 + far)
        elif outward == "down":
            metal, landing = (x0 + inset, y0 - far, x1 - inset, y0 + inset + 400), (x0 + inset, y0 - far, x1 - inset, y0 - near)
        elif outward == "left":
            metal, landing = (x0 - far, y0 + inset, x0 + inset + 400, y1 - inset), (x0 - far, y0 + inset, x0 - near, y1 - inset)
        else:
            metal, landing = (x1 - inset - 400, y0 + inset, x1 + far, y1 - inset), (x1 + near, y0 + inset, x1 + far, y1 - inset)
        self._rect("met4", *metal)
        self._place(f"DUMMY_TIE_{index}", "via_stack", {"lower": "met3", "upper": "met4", "box": landing}, 0, 0)

    # M1 with its source and drain straps
    def _power_device(self, capacitor):
        stage = self.stage
        array = PmosArray(stage.fingers, snap(stage.finger_width_um * 1000), snap(stage.m1_length_um * 1000))
        drawing = array.draw()
        bx0, by0, bx1, by1 = drawing.bbox()
        plate = capacitor["plate"]
        guard_top = plate[3] + self.ring_gap + RULES["tap_width"]
        centre = (capacitor["active"][0] + capacitor["active"][2]) // 2
        x = snap(centre - array.diffusion_length / 2)
        y = snap(guard_top + 2 * self.bus_gap - by0)
        self._place("M1", "pmos_lvt_array", {"fingers": array.fingers, "width": array.width,
                                             "length": array.length}, x, y)
        width, length = array.width, array.diffusion_length

        # met2 straps across the fingers
        column = drawing.pins["SD0"][1]
        low, high = column[1], column[3]
        count, gap = self.met2_straps, self.met2_gap
        height = (high - low - (count - 1) * gap) // count // (2 * RESOLUTION) * (2 * RESOLUTION)
        if height < 600:
            raise LayoutError(f"met2 straps of {height} nm do not fit on {width} nm fingers")
        met2 = []
        for index in range(count):
            s0 = y + low + index * (height + gap)
            net = "S" if index % 2 == 0 else "D"
            met2.append((s0, s0 + height, net))
        left = x + drawing.pins["SD0"][1][0]
        right = x + drawing.pins[f"SD{array.fingers}"][1][2]

        vertical = [(x + array.column_centre(i), 290) for i in range(array.fingers + 1)]
        horizontal = [((s0 + s1) // 2, s1 - s0) for s0, s1, _ in met2]
        vias = {}
        for m in range(array.fingers + 1):
            for n, (s0, s1, net) in enumerate(met2):
                if array.column_net(m) == net:
                    vias[(m, n)] = self._via_template("met1", "met2", 290, s1 - s0)
        scope = 10 * (right + width + y)
        grid = self.tech.routing_grid("m1m2", (scope, vertical), (scope, horizontal), "met1", "met2", vias)
        for n in range(len(met2)):
            strap = self.design.route(grid, mn=[[0, n], [array.fingers, n]])
            strap.hextension = 145
        for (m, n) in vias:
            self.design.via(grid, mn=[m, n])

        # met3 comb: VIN straps rise to the VIN bus, VOUT straps fall to the VOUT bus
        ring = array.ring_inner
        ring_top = y + ring[3] + RULES["tap_width"]
        nwell_top = y + by1
        nwell_bottom = y + by0
        count3 = 2 * max(1, round(length / 12000))
        per_strap = self.straps.current_a / (count3 // 2)
        self.met3_strap = max(self.met3_strap_min, 2 * snap_up(500 * per_strap / self.straps.current_density_a_per_um))
        vin_bus_top = nwell_top + self.bus_gap + self._bus_height(right - left)
        vout_bus_bottom = plate[3] - 2 * self.bus_gap
        straps3 = []
        for index in range(count3):
            cx = snap(left + (right - left) * (index + 0.5) / count3)
            net = "S" if index % 2 == 0 else "D"
            straps3.append((cx, net))
        vertical3 = [(cx, self.met3_strap) for cx, _ in straps3]
        vias3 = {}
        for m, (_, net3) in enumerate(straps3):
            for n, (s0, s1, net2) in enumerate(met2):
                if net3 == net2:
                    vias3[(m, n)] = self._via_template("met2", "met3", self.met3_strap, s1 - s0)
        grid3 = self.tech.routing_grid("m2m3", (scope, vertical3), (scope, horizontal), "met3", "met2", vias3)
        for (m, n) in vias3:
            self.design.via(grid3, mn=[m, n])
        half = self.met3_strap // 2
        vin_low = min(s0 for s0, _, net in met2 if net == "S")
        vout_high = max(s1 for _, s1, net in met2 if net == "D")
        for cx, net in straps3:
            if net == "S":
                self._rect("met3", cx - half, vin_low, cx + half, nwell_top + self.bus_gap)
                self._place(f"TAP_TIE_{cx}", "via_stack",
                            {"lower": "met1", "upper": "met3",
                             "box": (cx - half, ring_top - RULES["tap_width"] // 2 - 300,
                                     cx + half, ring_top - RULES["tap_width"] // 2 + 300)}, 0, 0)
            else:
                self._rect("met3", cx - half, nwell_bottom - self.bus_gap, cx + half, vout_high)

        bus_left, bus_right = left - half, right + half
        vin_bus = (bus_left, nwell_top + self.bus_gap, bus_right, vin_bus_top)
        self._rect("met3", *vin_bus)
        self._port("VIN", "met3", vin_bus)
        vout_bus = (bus_left, vout_bus_bottom, bus_right, nwell_bottom - self.bus_gap)
        self._rect("met3", *vout_bus)
        self._port("VOUT", "met3", (bus_left, plate[3] + self.ring_gap + RULES["tap_width"] + 500,
                                    bus_right, nwell_bottom - self.bus_gap))

        sheet = SHEET_OHMS["met3"]
        self.report.update({
            "vin_bus_um": ((bus_right - bus_left) / 1000, (vin_bus[3] - vin_bus[1]) / 1000),
            "met3_straps": count3,
            "met3_strap_um": self.met3_strap / 1000,
            "vin_strap_drop_mv": round(1e3 * self._comb_drop(straps3, vin_bus[1] - vin_low, sheet), 3),
            "vout_strap_drop_mv": round(1e3 * self._comb_drop(straps3, vout_high - vout_bus[3], sheet), 3),
            "vout_bus_um": ((bus_right - bus_left) / 1000, (vout_bus[3] - vout_bus[1]) / 1000),
        })
        stack = array.stack_box
        return {"array": array, "origin": (x, y), "stack": (x + stack[0], y + stack[1], x + stack[2], y + stack[3]),
                "bottom": nwell_bottom, "vout_bus": vout_bus}

    def _bus_height(self, length):
        return max(4000, strap_width(length, self.straps.current_a, self.straps.drop_v, SHEET_OHMS["met3"],
                                     self.straps.current_density_a_per_um))

    def _comb_drop(self, straps, length, sheet):
        per_net = sum(1 for _, net in straps if net == "S")
        current = self.straps.current_a / per_net
        return sheet * (length / self.met3_strap) * current / 2

    @staticmethod
    def _via_template(lower, upper, width, height):
        box = (-(width // 2), -(height // 2), width - width // 2, height - height // 2)
        return template(f"via_{lower}_{upper}", lambda params: ViaStack(lower, upper, box))

    # G: via stack at the gate bar, met4 down to the gate plate through the top dummy gap
    def _gate_route(self, capacitor, device):
        sx0, sy0, sx1, sy1 = device["stack"]
        self._place("G_STACK", "via_stack", {"lower": "met1", "upper": "met4", "box": (sx0, sy0, sx1, sy1)}, 0, 0)
        entry = capacitor["entry_x"]
        half = self.gate_strap // 2
        turn = capacitor["plate"][3] + self.ring_gap
        self._rect("met4", sx0, turn - half, sx0 + self.gate_strap, sy1)
        self._rect("met4", min(sx0, entry - half), turn - half, max(sx0 + self.gate_strap, entry + half), turn + half)
        self._rect("met4", entry - half, capacitor["active"][3] - 1000, entry + half, turn + half)
        self._port("G", "met4", (sx0, turn + half, sx0 + self.gate_strap, sy0))

    def _guard_ring(self, capacitor):
        x0, y0, x1, y1 = capacitor["plate"]
        gap = self.ring_gap
        inner = (x0 - gap, y0 - gap, x1 + gap, y1 + gap)
        self._place("GUARD", "tap_ring", {"inner": inner, "kind": "p"}, 0, 0)
        width = RULES["tap_width"]
        self._port("VSS", "met1", (inner[0] - width + 60, inner[1], inner[0] - 60, inner[3]))


def build(stage, current_a, gds_path, technology=None):
    layout = PowerStageLayout(stage, StrapRules(current_a), technology)
    design = layout.build()
    exporter = GdsExporter(layout.tech.layers)
    bbox = exporter.write(design, gds_path, cellname="power_stage")
    layout.report["bbox_um"] = (bbox.left, bbox.bottom, bbox.right, bbox.top)
    layout.report["area_um2"] = bbox.width() * bbox.height()
    return layout
