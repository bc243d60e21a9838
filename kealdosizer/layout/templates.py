from dataclasses import dataclass, field

import numpy as np
import laygo2

from .technology import RULES, CUTS, METALS, snap


class LayoutError(ValueError):
    pass


@dataclass
class Drawing:
    """Rectangles and pins of one template, in nm, before they become a laygo2 virtual instance."""

    rects: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{layer} rectangle {x0},{y0} {x1},{y1} has no area")
        self.rects.append((layer, (x0, y0, x1, y1)))
        return x0, y0, x1, y1

    def pin(self, name, layer, box, netname):
        self.pins[name] = (layer, tuple(box), netname)

    def bbox(self):
        if not self.rects:
            raise LayoutError("empty drawing")
        boxes = np.array([box for _, box in self.rects])
        return (int(boxes[:, 0].min()), int(boxes[:, 1].min()), int(boxes[:, 2].max()), int(boxes[:, 3].max()))

    def laygo_pins(self):
        return {
            name: laygo2.object.Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net, name=name)
            for name, (layer, (x0, y0, x1, y1), net) in self.pins.items()
        }

    def laygo_elements(self):
        return {
            f"{layer}_{index}": laygo2.object.Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])
            for index, (layer, (x0, y0, x1, y1)) in enumerate(self.rects)
        }


def cut_row(count, size, space, low, high):
    """Start positions of count cuts centred between low and high."""
    span = count * size + (count - 1) * space
    start = snap(low + (high - low - span) / 2)
    return [start + index * (size + space) for index in range(count)]


def cut_count(length, size, space):
    return max(0, (length + space) // (size + space))


def cuts(drawing, layer, box, size, space, enclose_x, enclose_y, pitch=None):
    """Fill box with square cuts, keeping the given enclosure; returns the number drawn."""
    x0, y0, x1, y1 = box
    step = pitch if pitch else size + space
    nx = cut_count(x1 - x0 - 2 * enclose_x, size, step - size)
    ny = cut_count(y1 - y0 - 2 * enclose_y, size, step - size)
    if nx < 1 or ny < 1:
        raise LayoutError(f"no {layer} cut fits in {box}")
    for x in cut_row(nx, size, step - size, x0, x1):
        for y in cut_row(ny, size, step - size, y0, y1):
            drawing.rect(layer, x, y, x + size, y + size)
    return nx * ny


def via_cuts(drawing, lower, upper, box):
    """Cuts between two adjacent metals inside box; the narrow side takes the smaller enclosure."""
    cut = CUTS[(lower, upper)]
    x0, y0, x1, y1 = box
    if x1 - x0 <= y1 - y0:
        return cuts(drawing, cut.layer, box, cut.size, cut.space, cut.narrow, cut.wide)
    return cuts(drawing, cut.layer, box, cut.size, cut.space, cut.wide, cut.narrow)


def via_stack(drawing, lower, upper, box):
    """Metal pads on every layer from lower to upper over box, with cuts between each pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    if last <= first:
        raise LayoutError(f"via stack from {lower} to {upper}")
    for index in range(first, last + 1):
        drawing.rect(METALS[index], *box)
    for index in range(first, last):
        via_cuts(drawing, METALS[index], METALS[index + 1], box)


def contact_column(drawing, x_centre, y0, y1):
    """licon, li1, mcon and met1 along a source or drain column from y0 to y1 of the diffusion."""
    r = RULES
    half = r["licon"] // 2
    inner0, inner1 = y0 + r["licon_diff_enclosure"], y1 - r["licon_diff_enclosure"]
    licons = cut_row(cut_count(inner1 - inner0, r["licon"], r["licon_space"]), r["licon"], r["licon_space"],
                     inner0, inner1)
    for y in licons:
        drawing.rect("licon1", x_centre - half, y, x_centre + half, y + r["licon"])
    drawing.rect("li1", x_centre - half, licons[0] - r["li_licon_enclosure"],
                 x_centre + half, licons[-1] + r["licon"] + r["li_licon_enclosure"])
    mcons = cut_row(cut_count(inner1 - inner0, r["mcon"], r["mcon_space"]), r["mcon"], r["mcon_space"],
                    inner0, inner1)
    for y in mcons:
        drawing.rect("mcon", x_centre - half, y, x_centre + half, y + r["mcon"])
    edge = r["met1_mcon_enclosure"]
    return drawing.rect("met1", x_centre - half - edge, mcons[0] - edge,
                        x_centre + half + edge, mcons[-1] + r["mcon"] + edge)


def tap_ring(drawing, inner, kind):
    """A closed tap ring around inner (x0, y0, x1, y1) with licon, li1, mcon and met1; returns its outer box."""
    r = RULES
    width = r["tap_width"]
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    implant = "nsdm" if kind == "n" else "psdm"
    grow = r["implant_enclosure"]
    for box in sides:
        drawing.rect("tap", *box)
        drawing.rect(implant, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
    half = r["licon"] // 2
    metal_half = half + r["met1_mcon_enclosure"]
    for horizontal, (bx0, by0, bx1, by1) in zip((True, True, False, False), sides):
        cx, cy = (bx0 + bx1) // 2, (by0 + by1) // 2
        if horizontal:
            lo, hi = bx0 + r["licon_tap_enclosure"], bx1 - r["licon_tap_enclosure"]
            for x in cut_row(cut_count(hi - lo, r["licon"], r["licon_space"]), r["licon"], r["licon_space"], lo, hi):
                drawing.rect("licon1", x, cy - half, x + r["licon"], cy + half)
            for x in cut_row(cut_count(hi - lo, r["mcon"], r["mcon_space"]), r["mcon"], r["mcon_space"], lo, hi):
                drawing.rect("mcon", x, cy - half, x + r["mcon"], cy + half)
            drawing.rect("li1", bx0, cy - half, bx1, cy + half)
            drawing.rect("met1", bx0, cy - metal_half, bx1, cy + metal_half)
        else:
            lo, hi = by0 + r["li_width"], by1 - r["li_width"]
            for y in cut_row(cut_count(hi - lo, r["licon"], r["licon_space"]), r["licon"], r["licon_space"], lo, hi):
                drawing.rect("licon1", cx - half, y, cx + half, y + r["licon"])
            for y in cut_row(cut_count(hi - lo, r["mcon"], r["mcon_space"]), r["mcon"], r["mcon_space"], lo, hi):
                drawing.rect("mcon", cx - half, y, cx + half, y + r["mcon"])
            drawing.rect("li1", cx - half, by0 - r["li_width"], cx + half, by1 + r["li_width"])
            drawing.rect("met1", cx - metal_half, by0 - r["li_width"], cx + metal_half, by1 + r["li_width"])
    return outer


@dataclass(frozen=True)
class PmosArray:
    """Geometry of a multi-finger lvt PMOS with a gate bar below the diffusion and an n-tap ring."""

    fingers: int
    width: int
    length: int
    source_drain: int = 430
    gate_gap: int = 300
    stack_width: int = 1200
    ring_gap: int = 600

    def __post_init__(self):
        r = RULES
        if self.fingers < 1 or self.width < 420 or self.length < 350:
            raise LayoutError(f"PMOS array with {self.fingers} fingers of {self.width} by {self.length} nm")
        if self.source_drain < r["licon"] + 2 * r["licon_gate_space"]:
            raise LayoutError(f"source and drain of {self.source_drain} nm leave no room for licon beside the gates")
        if self.gate_gap < r["poly_diff_space"] or self.gate_gap + r["licon_poly_enclosure"] < r["licon_poly_diff_space"]:
            raise LayoutError(f"gate bar {self.gate_gap} nm from the diffusion is too close")

    @property
    def pitch(self):
        return self.length + self.source_drain

    @property
    def diffusion_length(self):
        return self.fingers * self.length + (self.fingers + 1) * self.source_drain

    def column_centre(self, index):
        return index * self.pitch + self.source_drain // 2

    def column_net(self, index):
        return "S" if index % 2 == 0 else "D"

    def gate_left(self, index):
        return self.source_drain + index * self.pitch

    @property
    def bar(self):
        r = RULES
        top = -self.gate_gap
        bottom = top - r["licon"] - 2 * r["licon_poly_enclosure"]
        return bottom, top

    @property
    def stack_box(self):
        bottom, top = self.bar
        centre = (bottom + top) // 2
        left = -self.ring_gap - self.stack_width
        return (left, centre - 400, left + self.stack_width, centre + 400)

    @property
    def ring_inner(self):
        bottom, _ = self.bar
        return (self.stack_box[0] - self.ring_gap, min(bottom, self.stack_box[1]) - self.ring_gap,
                self.diffusion_length + self.ring_gap, self.width + RULES["poly_endcap"] + self.ring_gap)

    def draw(self):
        r = RULES
        d = Drawing()
        length, width = self.diffusion_length, self.width

        d.rect("diff", 0, 0, length, width)
        grow = r["implant_enclosure"]
        d.rect("psdm", -grow, -grow, length + grow, width + grow)
        grow = r["lvtn_enclosure"]
        d.rect("lvtn", -grow, -grow, length + grow, width + grow)

        # gates and the contacted gate bar
        bottom, top = self.bar
        for index in range(self.fingers):
            x = self.gate_left(index)
            d.rect("poly", x, top, x + self.length, width + r["poly_endcap"])
        first, last = self.gate_left(0), self.gate_left(self.fingers - 1) + self.length
        d.rect("poly", first, bottom, last, top)
        licon_y = bottom + r["licon_poly_enclosure"]
        lo, hi = first + r["licon_poly_enclosure"], last - r["licon_poly_enclosure"]
        xs = cut_row(cut_count(hi - lo, r["licon"], r["licon_space"]), r["licon"], r["licon_space"], lo, hi)
        for x in xs:
            d.rect("licon1", x, licon_y, x + r["licon"], licon_y + r["licon"])
        grow = r["npc_licon_enclosure"]
        d.rect("npc", xs[0] - grow, licon_y - grow, xs[-1] + r["licon"] + grow, licon_y + r["licon"] + grow)
        stack = self.stack_box
        d.rect("li1", stack[0], licon_y, last, licon_y + r["licon"])
        mcon_x = cut_row(cut_count(hi - lo, r["mcon"], r["mcon_space"]), r["mcon"], r["mcon_space"], lo, hi)
        for x in mcon_x:
            d.rect("mcon", x, licon_y, x + r["mcon"], licon_y + r["mcon"])
        edge = 30
        gate_metal = d.rect("met1", stack[0], licon_y - edge, last, licon_y + r["mcon"] + edge)
        d.pin("G", "met1", gate_metal, "G")

        # source and drain columns
        for index in range(self.fingers + 1):
            box = contact_column(d, self.column_centre(index), 0, width)
            d.pin(f"SD{index}", "met1", box, self.column_net(index))

        # n-tap ring and well
        outer = tap_ring(d, self.ring_inner, "n")
        d.pin("B", "met1", outer, "B")
        grow = r["nwell_enclosure"]
        d.rect("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        return d


@dataclass(frozen=True)
class MimUnit:
    """One cap_mim_m3_1 plate with via3 cuts to met4; the met3 bottom plate is drawn by the array."""

    width: int
    height: int
    via_pitch: int = 1000
    metal_inset: int = 0

    def draw(self):
        r = RULES
        d = Drawing()
        d.rect("capm", 0, 0, self.width, self.height)
        cut = CUTS[("met3", "met4")]
        edge = r["capm_via3_enclosure"]
        cuts(d, cut.layer, (0, 0, self.width, self.height), cut.size, cut.space, edge + self.metal_inset,
             edge + self.metal_inset, pitch=self.via_pitch)
        inset = self.metal_inset
        top = d.rect("met4", inset, inset, self.width - inset, self.height - inset)
        d.pin("TOP", "met4", top, "TOP")
        return d


def template(name, geometry_of):
    """A laygo2 template whose instances are drawn by geometry_of(params).draw()."""
    cellname = name

    def draw(params):
        return geometry_of(params).draw()

    def bbox(params):
        x0, y0, x1, y1 = draw(params).bbox()
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        return draw(params).laygo_pins()

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None, netmap=None):
        drawing = draw(params)
        x0, y0, x1, y1 = drawing.bbox()
        return laygo2.object.VirtualInstance(
            name=name, libname="kealdosizer", cellname=cellname, xy=np.array([0, 0]),
            native_elements=drawing.laygo_elements(), shape=shape, pitch=pitch,
            unit_size=np.array([x1 - x0, y1 - y0]), pins=drawing.laygo_pins(), transform=transform,
            params=params,
        )

    return laygo2.object.template.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                                                      name=name)


def templates():
    library = laygo2.object.database.TemplateLibrary(name="kealdosizer_sky130")
    library.append(template("pmos_lvt_array", lambda p: PmosArray(p["fingers"], p["width"], p["length"])))
    library.append(template("mim_unit", lambda p: MimUnit(p["width"], p["height"], metal_inset=p.get("inset", 0))))
    library.append(template("via_stack", lambda p: ViaStack(p["lower"], p["upper"], p["box"])))
    library.append(template("tap_ring", lambda p: TapRing(p["inner"], p["kind"])))
    return library


@dataclass(frozen=True)
class ViaStack:
    lower: str
    upper: str
    box: tuple

    def draw(self):
        d = Drawing()
        via_stack(d, self.lower, self.upper, self.box)
        return d


@dataclass(frozen=True)
class TapRing:
    inner: tuple
    kind: str

    def draw(self):
        d = Drawing()
        outer = tap_ring(d, self.inner, self.kind)
        d.pin("RING", "met1", outer, "RING")
        return d
