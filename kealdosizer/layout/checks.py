from pathlib import Path

import klayout.db as kdb

from .. import kit


class CheckError(RuntimeError):
    pass


def _open(gds, cellname):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as GDS: {error}") from error
    cell = layout.cell(cellname)
    if cell is None:
        raise CheckError(f"{path} has no cell {cellname}")
    return layout, cell


def _region(layout, cell, layers, name):
    if name not in layers:
        raise CheckError(f"layer {name} is not in the kit's layer map")
    index = layout.find_layer(*layers[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def guard_ring_closed(gds, cellname, ring="tap.drawing", inside="capm.drawing", layers=None):
    """The ring layer must form a closed ring whose opening holds every shape of the inside layer.

    Returns the area of the opening in um2, and raises CheckError when the ring is open or missing.
    """
    layout, cell = _open(gds, cellname)
    layers = layers if layers is not None else kit.layer_map()
    guarded = _region(layout, cell, layers, inside).merged()
    if guarded.is_empty():
        raise CheckError(f"{cellname} has no {inside} shapes to guard")
    rings = _region(layout, cell, layers, ring).merged()
    if rings.is_empty():
        raise CheckError(f"{cellname} has no {ring} shapes")
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            opening = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (guarded - opening).is_empty():
                return opening.area() * layout.dbu ** 2
    raise CheckError(f"{cellname}: no closed {ring} ring holds all {inside} shapes")


# implant and threshold-adjust enclosures, which neither DRC deck that signoff runs checks
ENCLOSURES = (
    ("p diffusion in psdm", "pdiff", "psdm.drawing", 125),
    ("n tap in nsdm", "ntap", "nsdm.drawing", 125),
    ("p tap in psdm", "ptap", "psdm.drawing", 125),
    ("lvt gate in lvtn", "lvt_gate", "lvtn.drawing", 180),
)


def implant_enclosures(gds, cellname, layers=None):
    """Returns a list of failures, one line each, for the enclosures in ENCLOSURES; empty when all hold."""
    layout, cell = _open(gds, cellname)
    layers = layers if layers is not None else kit.layer_map()

    def region(name):
        return _region(layout, cell, layers, name).merged()

    nwell, diff, tap = region("nwell.drawing"), region("diff.drawing"), region("tap.drawing")
    shapes = {
        "pdiff": diff & nwell,
        "ntap": tap & nwell,
        "ptap": tap - nwell,
        "lvt_gate": region("poly.drawing") & diff & region("lvtn.drawing").sized(1000),
    }
    failures = []
    for label, inner, outer, distance in ENCLOSURES:
        shape, cover = shapes[inner], region(outer)
        if shape.is_empty():
            continue
        outside = shape - cover
        if not outside.is_empty():
            failures.append(f"{label}: {outside.count()} pieces outside {outer}")
            continue
        short = cover.enclosing_check(shape, distance)
        if not short.is_empty():
            edge = next(short.each())
            failures.append(f"{label}: {short.count()} edges closer than {distance} nm, first at "
                            f"({edge.first.p1.x * layout.dbu:.3f}, {edge.first.p1.y * layout.dbu:.3f})")
    return failures
